`timescale 1ns / 1ps

// Controller of the wurmep converter, clocked by clk16 in the vin domain.
// Every cycle it takes the comparator's decision d and enables N = N_int + d units
// as a binary code over six groups of 1, 1, 2, 4, 8 and 16 units, where N_int
// follows the load in quarter units, half units in long runs up and up to three
// quarters in long runs down, and starts under a ceiling when vdd starts low.
// After each settled setpoint change it measures a window of 8 REFCLK periods,
// summing the enabled units (S) and counting replica cycles (N_clk), and ranks
// setpoints by E_tot = S * (Vin - 2 Vdd) * Vin per cycle without dividing.
// With search_en set, a sign-gradient search moves the setpoint to the cheapest
// code and then tracks it by probing the neighbours.
module wurmep_ctrl #(
    parameter int PRESCALE = 2
) (
    input  logic        clk16,
    input  logic        rst_n,
    input  logic        refclk,
    input  logic        search_en,
    input  logic        up,
    input  logic [4:0]  code,
    input  logic [8:0]  vin_word,
    input  logic [3:0]  gray,
    output logic [5:0]  group,
    output logic [4:0]  dac_code,
    output logic [4:0]  hold_code,
    output logic        rank,
    output logic        ranked,
    output logic        window
);

  localparam int MaxCode = 20;
  localparam int Units = 32;
  localparam int Quarters = 4 * Units;
  localparam int CoarseRun = 6;
  localparam int DescentRun = 6;
  localparam int DescentLimit = 3;
  localparam int RunLimit = (CoarseRun > DescentRun) ? CoarseRun : DescentRun;
  localparam int SettleWait = 2;
  localparam int SettleTimeout = 8;
  localparam int WindowPeriods = 8;
  localparam int GrayTimeout = 8;
  localparam int TrackPeriods = 256;
  localparam int StartCeiling = 32;
  localparam int CeilingRun = 16;

  // reset synchroniser
  logic [1:0] reset_sync;
  always_ff @(posedge clk16 or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  wire reset_n = reset_sync[1];

  // input synchronisers
  logic [1:0] refclk_sync, search_sync;
  logic       refclk_last;
  logic [3:0] gray_meta, gray_now, gray_last;
  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      refclk_sync <= '0;
      search_sync <= '0;
      refclk_last <= 1'b0;
      gray_meta   <= '0;
      gray_now    <= '0;
      gray_last   <= '0;
    end else begin
      refclk_sync <= {refclk_sync[0], refclk};
      search_sync <= {search_sync[0], search_en};
      refclk_last <= refclk_sync[1];
      gray_meta   <= gray;
      gray_now    <= gray_meta;
      gray_last   <= gray_now;
    end
  wire refclk_edge = refclk_sync[1] & ~refclk_last;
  wire search_on = search_sync[1];

  // static inputs, clamped
  logic [4:0] code_in;
  logic [8:0] vin_in;
  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      code_in <= '0;
      vin_in  <= 9'd240;
    end else begin
      code_in <= (code > MaxCode) ? 5'(MaxCode) : code;
      if (vin_word < 9'd216) vin_in <= 9'd216;
      else if (vin_word > 9'd264) vin_in <= 9'd264;
      else vin_in <= vin_word;
    end

  // start decision
  // The first cycle out of reset reads a decision that the comparator took after
  // the synchroniser released, against code 0, which the DAC has held since reset.
  logic starting;
  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) starting <= 1'b1;
    else starting <= 1'b0;

  // start-up ceiling on N_int, lifted at the first reversal or after a long run at it
  logic       ceiling_on;
  logic [3:0] ceiling_run;
  logic [7:0] n_int;
  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      ceiling_on  <= 1'b1;
      ceiling_run <= '0;
    end else if (starting) begin
      ceiling_on <= up;
    end else if (ceiling_on) begin
      if (!up) ceiling_on <= 1'b0;
      else if (n_int == 8'(StartCeiling)) begin
        if (ceiling_run == 4'(CeilingRun - 1)) ceiling_on <= 1'b0;
        ceiling_run <= ceiling_run + 4'd1;
      end
    end

  // regulation: N = N_int + d
  logic [3:0] run;
  logic       last_up;
  logic [5:0] units;
  logic       coarse;

  wire [3:0] run_next = (up == last_up) ? ((run == 4'(RunLimit)) ? run : run + 4'd1) : 4'd1;

  // Long runs of -1 take an eighth of N_int a decision, from one to three quarters, so a
  // release sheds a large N_int fast while a small one, as under the tile, steps finely.
  wire [4:0] eighth = n_int[7:3];
  wire [7:0] descent = (eighth > 5'(DescentLimit)) ? 8'(DescentLimit)
                     : (eighth == 5'd0) ? 8'd1 : {3'd0, eighth};
  wire [7:0] step = up ? ((run_next >= 4'(CoarseRun)) ? 8'd2 : 8'd1)
                       : ((run_next >= 4'(DescentRun)) ? descent : 8'd1);
  wire       coarse_next = step > 8'd1;
  wire [8:0] raised = {1'b0, n_int} + {1'b0, step};
  wire [8:0] limit = ceiling_on ? 9'(StartCeiling) : 9'(Quarters);
  wire [7:0] n_int_next = up ? ((raised > limit) ? limit[7:0] : raised[7:0])
                             : ((n_int < step) ? 8'd0 : n_int - step);
  wire [6:0] whole = {1'b0, n_int_next[7:2]};
  wire [6:0] units_sum = up ? whole + 7'd1 : ((whole == 0) ? 7'd0 : whole - 7'd1);
  wire [5:0] units_next = (units_sum > 7'(Units)) ? 6'(Units) : units_sum[5:0];

  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      n_int   <= '0;
      run     <= '0;
      last_up <= 1'b0;
      units   <= '0;
      coarse  <= 1'b0;
    end else begin
      n_int   <= n_int_next;
      run     <= run_next;
      last_up <= up;
      units   <= units_next;
      coarse  <= coarse_next;
    end

  // group enables, registered so that each bit changes once a cycle
  // Group 0 is used only for N = 32, so every count has exactly one pattern.
  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) group <= '0;
    else group <= (units_next == 6'(Units)) ? '1 : {units_next[4:0], 1'b0};

  // settling: four reversals, then sixteen cycles without a coarse step against the last one
  // The tile's forced cycle at slow_cold takes coarse steps up every replica cycle but sheds
  // N_int mostly in fine steps, while a self-sustained cycle needs coarse steps both ways.
  logic [2:0] reversals;
  logic [4:0] quiet;
  logic       coarse_up;
  logic       settle_clear;
  wire        settled = (reversals == 3'd4) && (quiet == 5'd16);
  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      reversals <= '0;
      quiet     <= '0;
      coarse_up <= 1'b1;
    end else begin
      if (coarse_next) coarse_up <= up;
      if (settle_clear) begin
        reversals <= '0;
        quiet     <= '0;
      end else begin
        if (run_next == 4'd1 && reversals != 3'd4) reversals <= reversals + 3'd1;
        if (coarse_next && up != coarse_up) quiet <= '0;
        else if (reversals == 3'd4 && quiet != 5'd16) quiet <= quiet + 5'd1;
      end
    end

  // setpoint and soft start
  logic [4:0] search_code;
  logic       search_active;
  logic       ramp_on;
  logic [1:0] ramp_tick;
  wire  [4:0] target = search_active ? search_code : code_in;
  wire        ramp_step = ramp_tick == 2'd3;
  wire        setpoint_change = !starting && (ramp_on ? (ramp_step && target != dac_code)
                                                      : (target != dac_code));

  // soft start: one code every four cycles (20 mV/us), slow enough for N_int to follow
  // code_in is still at its reset value in the start cycle, so the DAC holds code 0 there.
  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      dac_code  <= '0;
      ramp_on   <= 1'b0;
      ramp_tick <= '0;
    end else if (starting) begin
      ramp_on <= up;
    end else if (ramp_on) begin
      ramp_tick <= ramp_tick + 2'd1;
      if (target == dac_code) ramp_on <= 1'b0;
      else if (ramp_step) dac_code <= (target > dac_code) ? dac_code + 5'd1 : dac_code - 5'd1;
    end else begin
      dac_code <= target;
    end
  assign hold_code = dac_code;

  // measurement window
  typedef enum logic [2:0] {
    Idle,
    Wait,
    ArmOpen,
    Open,
    ArmClose
  } window_state_t;
  window_state_t state;

  logic        measure_req;
  logic [3:0]  periods;
  logic        timed_out;
  logic        any_up, any_down;
  // A window reads at most 257 times (8 periods open and 8 waiting for its end),
  // so S stays at or under 32 * 257 = 8224 and the count under 7 * 257.
  logic [13:0] unit_sum;
  logic [15:0] cycle_count;
  logic        result_valid;
  logic [4:0]  result_code;
  logic        result_marked;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] g);
    gray_to_binary = {g[3], ^g[3:2], ^g[3:1], ^g[3:0]};
  endfunction

  wire [3:0] count_step = gray_to_binary(gray_now) - gray_to_binary(gray_last);
  wire       gray_moved = gray_now != gray_last;
  // a jump of eight or more counts in one read is impossible, so it is dropped
  wire [3:0] counted = count_step[3] ? 4'd0 : count_step;

  wire gray_timeout = refclk_edge && periods == 4'(GrayTimeout - 1);

  assign window = (state == Open) || (state == ArmClose);
  assign settle_clear = setpoint_change;

  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      state         <= Idle;
      periods       <= '0;
      timed_out     <= 1'b0;
      any_up        <= 1'b0;
      any_down      <= 1'b0;
      unit_sum      <= '0;
      cycle_count   <= '0;
      result_valid  <= 1'b0;
      result_code   <= '0;
      result_marked <= 1'b0;
    end else begin
      result_valid <= 1'b0;
      if (measure_req || (setpoint_change && !search_active)) begin
        state     <= Wait;
        periods   <= '0;
        timed_out <= 1'b0;
      end else if (setpoint_change) begin
        state <= Idle;
      end else begin
        case (state)
          Idle: ;

          Wait: begin
            if (refclk_edge && periods != 4'd15) periods <= periods + 4'd1;
            if (refclk_edge && periods >= 4'(SettleWait) && (settled || periods >= 4'(SettleTimeout))) begin
              state     <= ArmOpen;
              periods   <= '0;
              timed_out <= !settled;
            end
          end

          // Both ends give up on a Gray move after eight REFCLK periods and mark the
          // window, because a stopped replica would otherwise hold the controller here.
          ArmOpen: begin
            if (refclk_edge) periods <= periods + 4'd1;
            if (gray_moved || gray_timeout) begin
              state       <= Open;
              periods     <= '0;
              timed_out   <= timed_out | !gray_moved;
              unit_sum    <= '0;
              cycle_count <= '0;
              any_up      <= 1'b0;
              any_down    <= 1'b0;
            end
          end

          Open: begin
            unit_sum    <= unit_sum + 14'(units);
            cycle_count <= cycle_count + 16'(counted);
            any_up      <= any_up | up;
            any_down    <= any_down | ~up;
            if (refclk_edge) begin
              periods <= periods + 4'd1;
              if (periods == 4'(WindowPeriods - 1)) begin
                state   <= ArmClose;
                periods <= '0;
              end
            end
          end

          ArmClose: begin
            unit_sum    <= unit_sum + 14'(units);
            cycle_count <= cycle_count + 16'(counted);
            any_up      <= any_up | up;
            any_down    <= any_down | ~up;
            if (refclk_edge) periods <= periods + 4'd1;
            if (gray_moved || gray_timeout) begin
              state         <= Idle;
              result_valid  <= 1'b1;
              result_code   <= dac_code;
              // no reversal in the whole window: the loop was not regulating
              result_marked <= timed_out || !gray_moved || !(any_up && any_down);
            end
          end

          default: state <= Idle;
        endcase
      end
    end

  // energy: E_tot = S * (vin_word - 2 * (80 + code)) * vin_word
  wire [8:0]  level = 9'd160 + {3'd0, result_code, 1'b0};
  wire [8:0]  headroom = (vin_in > level) ? vin_in - level : 9'd0;
  wire [31:0] energy = 32'(unit_sum) * 32'(headroom) * 32'(vin_in);
  wire [16:0] cycles = 17'(cycle_count) * 17'(PRESCALE);

  // ranking of the last two windows of different setpoints
  logic [31:0] newest_energy, older_energy;
  logic [16:0] newest_cycles, older_cycles;
  logic [4:0]  newest_code;
  logic        newest_marked, older_marked;
  logic        have_newest;

  function automatic logic cheaper(input logic [31:0] energy_a, input logic [16:0] cycles_a,
                                   input logic marked_a, input logic [31:0] energy_b,
                                   input logic [16:0] cycles_b, input logic marked_b);
    logic [48:0] cost_a, cost_b;
    cost_a = 49'(energy_a) * 49'(cycles_b);
    cost_b = 49'(energy_b) * 49'(cycles_a);
    // two marked windows are ordered by energy like two unmarked ones
    if (marked_a != marked_b) cheaper = marked_b;
    else cheaper = cost_a < cost_b;
  endfunction

  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      newest_energy <= '0;
      newest_cycles <= '0;
      newest_code   <= '0;
      newest_marked <= 1'b0;
      older_energy  <= '0;
      older_cycles  <= '0;
      older_marked  <= 1'b0;
      have_newest   <= 1'b0;
      rank          <= 1'b0;
      ranked        <= 1'b0;
    end else if (result_valid) begin
      newest_energy <= energy;
      newest_cycles <= cycles;
      newest_code   <= result_code;
      newest_marked <= result_marked;
      have_newest   <= 1'b1;
      if (have_newest && result_code != newest_code) begin
        older_energy <= newest_energy;
        older_cycles <= newest_cycles;
        older_marked <= newest_marked;
        rank   <= cheaper(energy, cycles, result_marked, newest_energy, newest_cycles, newest_marked);
        ranked <= 1'b1;
      end
    end

  // search and tracking
  typedef enum logic [2:0] {
    Off,
    Reference,
    Trial,
    Track,
    Probe
  } search_state_t;
  search_state_t search_state;

  logic [4:0]  best_code;
  logic [31:0] best_energy;
  logic [16:0] best_cycles;
  logic        best_marked;
  logic [3:0]  stride;
  logic        downward;
  logic        turned;
  logic        moved;
  logic [8:0]  track_periods;
  logic        search_last;
  logic        tracking;

  wire trial_better = cheaper(energy, cycles, result_marked, best_energy, best_cycles, best_marked);

  function automatic logic [4:0] offset_code(input logic [4:0] base, input logic [3:0] distance,
                                             input logic down);
    logic [5:0] sum;
    sum = 6'(base) + 6'(distance);
    if (down) offset_code = (base > 5'(distance)) ? base - 5'(distance) : 5'd0;
    else offset_code = (sum > 6'(MaxCode)) ? 5'(MaxCode) : 5'(sum);
  endfunction

  // plan the next trial: continue, turn round once, or halve the stride
  logic [4:0] plan_from;
  logic [3:0] plan_stride_in;
  logic       plan_down_in, plan_turned_in;
  logic [4:0] plan_code;
  logic [3:0] plan_stride;
  logic       plan_down, plan_turned, plan_track;

  always_comb begin
    plan_stride = plan_stride_in;
    plan_down   = plan_down_in;
    plan_turned = plan_turned_in;
    plan_track  = 1'b0;
    plan_code   = offset_code(plan_from, plan_stride, plan_down);
    if (plan_code == plan_from && !plan_turned) begin
      plan_down   = !plan_down;
      plan_turned = 1'b1;
      plan_code   = offset_code(plan_from, plan_stride, plan_down);
    end
    if (plan_code == plan_from) begin
      if (plan_stride == 4'd1) begin
        plan_track = 1'b1;
      end else begin
        plan_stride = plan_stride >> 1;
        plan_down   = 1'b1;
        plan_turned = 1'b0;
        plan_code   = offset_code(plan_from, plan_stride, plan_down);
        if (plan_code == plan_from) begin
          plan_down   = 1'b0;
          plan_turned = 1'b1;
          plan_code   = offset_code(plan_from, plan_stride, plan_down);
        end
      end
    end
  end

  // what the latest window says: continue, turn round, or halve
  logic plan_moved;
  always_comb begin
    plan_from      = best_code;
    plan_stride_in = stride;
    plan_down_in   = downward;
    plan_turned_in = turned;
    plan_moved     = moved;
    if (search_state == Reference) begin
      plan_from      = result_code;
      plan_stride_in = 4'd8;
      plan_down_in   = 1'b1;
      plan_turned_in = 1'b0;
      plan_moved     = 1'b0;
    end else if (trial_better) begin
      plan_from      = result_code;
      plan_turned_in = 1'b1;
      plan_moved     = 1'b1;
    end else if (!turned && !moved) begin
      plan_down_in   = !downward;
      plan_turned_in = 1'b1;
    end else if (stride == 4'd1) begin
      plan_stride_in = 4'd1;
      plan_turned_in = 1'b1;
      plan_from      = best_code;
    end else begin
      plan_stride_in = stride >> 1;
      plan_down_in   = 1'b1;
      plan_turned_in = 1'b0;
      plan_moved     = 1'b0;
    end
  end
  wire plan_give_up = (search_state == Trial) && !trial_better && (turned || moved) && stride == 4'd1;

  always_ff @(posedge clk16 or negedge reset_n)
    if (!reset_n) begin
      search_state  <= Off;
      search_active <= 1'b0;
      search_code   <= '0;
      best_code     <= '0;
      best_energy   <= '0;
      best_cycles   <= '0;
      best_marked   <= 1'b0;
      stride        <= 4'd8;
      downward      <= 1'b1;
      turned        <= 1'b0;
      moved         <= 1'b0;
      track_periods <= '0;
      search_last   <= 1'b0;
      measure_req   <= 1'b0;
      tracking      <= 1'b0;
    end else begin
      search_last <= search_on;
      measure_req <= 1'b0;
      if (!search_on) begin
        search_state  <= Off;
        search_active <= 1'b0;
      end else if (!search_last) begin
        // start from a fresh window of the code in use
        search_state  <= Reference;
        search_active <= 1'b1;
        search_code   <= dac_code;
        stride        <= 4'd8;
        downward      <= 1'b1;
        turned        <= 1'b0;
        moved         <= 1'b0;
        tracking      <= 1'b0;
        measure_req   <= 1'b1;
      end else begin
        case (search_state)
          Reference, Trial:
          if (result_valid) begin
            if (search_state == Reference || trial_better) begin
              best_code   <= result_code;
              best_energy <= energy;
              best_cycles <= cycles;
              best_marked <= result_marked;
            end
            if (search_state == Reference && tracking) begin
              search_code  <= offset_code(result_code, 4'd1, 1'b1);
              downward     <= 1'b1;
              search_state <= Probe;
              measure_req  <= 1'b1;
            end else if (plan_give_up || plan_track) begin
              search_code   <= (search_state == Trial && trial_better) ? result_code : best_code;
              search_state  <= Track;
              tracking      <= 1'b1;
              track_periods <= '0;
            end else begin
              search_code  <= plan_code;
              stride       <= plan_stride;
              downward     <= plan_down;
              turned       <= plan_turned;
              moved        <= plan_moved && plan_stride == plan_stride_in;
              search_state <= Trial;
              measure_req  <= 1'b1;
            end
          end
          Track: begin
            if (refclk_edge) track_periods <= track_periods + 9'd1;
            if (track_periods == 9'(TrackPeriods - 1)) begin
              track_periods <= '0;
              search_state  <= Reference;
              measure_req   <= 1'b1;
            end
          end
          Probe:
          if (result_valid) begin
            if (trial_better) begin
              best_code    <= result_code;
              best_energy  <= energy;
              best_cycles  <= cycles;
              best_marked  <= result_marked;
              search_code  <= result_code;
              search_state <= Track;
            end else if (downward) begin
              downward    <= 1'b0;
              search_code <= offset_code(best_code, 4'd1, 1'b0);
              measure_req <= 1'b1;
            end else begin
              search_code  <= best_code;
              search_state <= Track;
            end
          end
          default: search_state <= Off;
        endcase
      end
    end

endmodule
