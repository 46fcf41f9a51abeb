Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked
concrete cases through it by hand and with small cycle-level iterations, and a second reading of the
plan added three cases. A review of the plan's changes after the first cut added four more (C1 to
C4). A review of the landed first cut, which also ran short block simulations, added D1 to D3 and
two cases run on the whole top (H1, H2), and a review of the plan's changes after it added E1 to E7.
F1 is the review of a proposed change of the settle rule, which was not taken. J1 came from the
overhead row at 0.50 V, and K1 from the comparator's offset with mismatch. The table keeps each
failing case, how bad it was, what we changed and the test or run that now covers it. A cover marked
*not built yet* belongs to a part that is still in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A counter that only integrates the decisions, feeding a decap that integrates again, orbits
       by 95 mV at 0.40 V and 200 uA and never settles after the 20 to 100 uA step.
     - breaks ripple, step recovery and mean Vdd
     - N = N_int + d with N_int in quarter units. Our own iteration then showed that a whole unit
       a decision in long runs still rings after the step at typical (4.7 us to recover), so long
       runs move N_int by half a unit a decision.
     - ``tests/test_loop.py`` at the three corners with one and two cycles of delay, including the
       ringing law as a kept case; the regulation and load_step benches
   * - R2
     - The replica's frequency spreads 40 to 400 times over corners and Vdd, so a prescaler read at
       16 MHz aliases at fast_hot or gives a handful of counts at slow_cold.
     - breaks ranking or efficiency at a corner
     - Count in the vdd domain (prescaler by P and a 4-bit Gray counter), shift each bit, snap both
       window ends to counted edges, and measure the replica before sizing the ring.
     - the level_shift bench (replica frequency and lost edges at every corner); the replica sweep
       recorded in "Replica frequency and prescaler"
   * - R3
     - A window opened while Vdd was still moving after a setpoint change made 0.48 V look cheaper
       than 0.42 V at low activity.
     - breaks the product in use
     - A window opens only after two REFCLK periods and a settled loop. Start-up ramps the code,
       one code every four clk16 cycles (20 mV/us) rather than one a REFCLK period, which would
       have taken 20 us to reach code 20. The whole bench removes the decap's charge change from
       its reference energy and prints Vdd minus vset at each window's opening.
     - the whole bench at every corner; the controller's own bench is not built yet
   * - R4
     - A Johnson prescaler without reset has a second ring of states that it never leaves.
     - breaks the product after half of all power-ups
     - A prescaler and Gray counter in which every state is legal. The controller drops a jump of
       eight or more counts in one read.
     - the counter bench, started from every state
   * - R5
     - At slow_cold, 200 uA and code 20 the loop pins N at 32, no reversal comes and no window opens.
     - breaks the search
     - A window opens anyway after eight REFCLK periods and is marked. A window with no reversal of
       the comparator inside it is marked too, and a marked window ranks behind an unmarked one.
     - not built yet (model and controller bench)
   * - R6
     - E_tot uses the code's voltage, so a few mV of mean error tilt the ranking by several per cent
       at slow_cold.
     - risk to the rank rows
     - A rank error budget under 4 % with exact N_clk by snapping. The whole bench prints the
       controller's ratio beside the simulated one.
     - the whole bench at every corner; the offset sweep of the model is not built yet
   * - R7
     - Controller flip-flops clocked at 16 MHz alone would take the no-load overhead past 12 uW.
     - breaks the overhead row in use
     - Only the modulation path and the synchronisers need the 16 MHz clock; the measurement datapath
       is enabled only inside windows.
     - not built yet (controller flow and its power report)
   * - R8
     - The first estimate of the whole run was 26 min to 2 h, and CI about 165 min.
     - risk of time-outs and of CI failing
     - Time a slice of the top before fixing run lengths, keep the replica and the tile pipeline
       small, and cut device count where the function allows (the DAC's select went from 234 to
       72 devices). The slices still came out at 3 to 4 minutes a simulated microsecond, so the
       fix did not hold: CI stops the long benches early and their rows stay open.
     - the timing slices in "Run time of the transistor benches"; CI's wall time
   * - R9
     - The drivers' budget did not add up, and S2 and S3 at minimum length need about 140 fF of
       gate each at slow_cold.
     - breaks the efficiency rows
     - A device sweep over length before sizing S2 and S3.
     - "S2 and S3 device sweep"; efficiency in the regulation bench
   * - R10
     - Three plateaus in 10 us left too little settled signal.
     - risk to mean Vdd and ripple
     - Each plateau is reached by a 1 us ramp and measured over 1 us once vdd has settled (E1).
       The first starts from .ic at the setpoint with the direct start of finding C3 and waits
       0.8 us plus 2 us for each 0.1 V that vset takes to come back from the start decision.
     - the regulation bench
   * - S1
     - At fast_hot, 0.42 V and 20 uA the loop dithers between 0 and 1 units, so a rule that marks any
       window in which N was 0 marks both windows, rank keeps its reset value and a bench that reads
       only rank can pass without a comparison.
     - breaks the rank rows silently
     - A window is marked only when the comparator never reversed inside it. Two marked windows are
       ordered by energy like two unmarked ones. The controller raises ``ranked`` once it has compared
       two windows of different setpoints, and the whole bench's rank_ok is 0 unless ``ranked`` is
       set and the two reported windows are those of 0.42 and 0.48 V.
     - ``tests/test_measure.py`` (rank_ok with and without a comparison); the whole bench
   * - S2
     - After start-up the stored window of the start code was taken with the tile idle. With the
       tile busy later, every trial loses against that old window and the search stays put.
     - breaks the search
     - The current code is measured afresh when search_en rises and at the start of every tracking
       round, and each trial is compared with that window.
     - not built yet (controller bench and model)
   * - S3
     - The mean Vdd and efficiency rows can pass on a schematic array, without the plate, routing
       and switch wiring parasitics that matter most at 0.50 V and slow_cold.
     - false pass of the extracted rows
     - The array is to be drawn, extracted and simulated in a configuration of kind analog. Until it
       is, those rows stand in the pending list.
     - not built yet (drawn array)
   * - C1
     - At slow_cold and 0.42 V the replica runs at 0.66 MHz, so with a prescaler by 4 the Gray count
       moves every 6.1 us, each window waits up to 6.1 us at each end, and the whole run needs 40 to
       50 us, over the cap of 45 minutes a run.
     - the function and rank rows time out at slow_cold
     - The prescaler divides by 2. The whole bench moves the code when its first window closes and
       stops when ranked rises, so a window whose ends wait for Gray moves never meets the move.
     - the counter bench (every start state, P = 2, run by hand); the level_shift bench at every
       corner; the whole bench at slow_cold
   * - C2
     - The runs of the whole top add up to about 450 simulated microseconds, and at the first cut's
       cost CI needs about 150 minutes on 8 cores. A stock latch per unit for the enable retiming
       would add 44 % to every iteration.
     - CI cannot finish
     - Integration settings chosen against a tight reference, run lengths cut to what each row
       needs, the direct start, shorter trips in phase_gen against the stall (failure note "Solver
       stalls where a slow, high-gain trip fires the ph1 chain"), and the controller's output
       buffers dropped. Then the 0.25 ns step limit, xtrtol 7, gear and KLU, the grouped drivers
       with one retiming latch a group (8 devices) in phase_gen, and the leaner counter and tile
       (E4). Still not enough for the 27 regulation runs, which CI stops after about a minute.
     - the budget table in "Run time of the transistor benches"; CI's wall time (99 minutes in
       the run of the commit "Use gear after trap stopped the startup bench at slow_cold, ...", 84
       minutes in a later run in which the whole bench at fast_hot and activity 1 stopped at
       18.13 us)
   * - C3
     - A soft start that first searches for the code nearest vdd cannot work under load, because a
       reset at 0.50 V and 200 uA lets vdd fall through 0.40 V in 0.55 us.
     - the start-up change does nothing it claimed
     - At reset release one comparison against code 0 chooses between the ramp and a direct start
       at the target. The benches that start from .ic at their setpoint take the direct start, and
       the bench frame starts the comparator's hold caps and vset as after a long reset.
     - the regulation, load_step, overhead and whole benches (direct start); the controller's own
       bench with reset release above and below 0.40 V is not built yet
   * - C4
     - A start-up ceiling on N_int lifted only at the first reversal either locks up at slow_cold
       under 200 uA (8 units hold vdd at 0.386 V) or never acts at typ and fast_hot under 20 uA.
     - start-up locks up, or the overshoot stays
     - A ceiling of 8 units (32 quarters) on N_int during the ramp, lifted at the first reversal or
       after 16 consecutive +1 decisions at the ceiling.
     - the startup bench at every corner; the four starts of the loop iteration and the slow_cold
       start at 200 uA are not built yet
   * - D1
     - Every controller register is clocked at 16 MHz with no gating, and the two 49-bit cross
       products are combinational. A generic synthesis gives 266 flops and about 15,300 cells
       after the group code replaced the thermometer, which at 0.40 to 0.57 uW a flop is far over
       the output power at 150 uA. The d_cosim controller draws no power, so no row sees it.
     - breaks the product in use
     - 25 to 30 flops at 16 MHz, the rest behind the kit's clock gate, and a serial multiplier
       once a window, held to 15 uW at typ by the flow's power report.
     - not built yet (controller clocking, the flow and its power report)
   * - D2
     - The tile was almost pure switched capacitance, so 0.42 V was always cheaper per replica
       cycle, which is also rank's reset value. A controller with rank tied low, or one that ranked
       window energy alone, passed both rank rows, and the whole bench never read the marked flag.
     - the rank rows could not fail
     - The tile leaks through idle logic sized per corner, so 0.48 V is cheaper at activity 0
       everywhere while it draws more power, and activity 1 prefers 0.42 V at fast_hot. Activity 1
       runs its setpoints from 0.48 to 0.42 V at typ and slow_cold, so the expected rank differs
       between the activities at every corner. The whole bench prints the expected and the
       reported rank and fails on a marked window.
     - "Tile load" (its table); the whole bench at every corner; ``tests/test_measure.py``
       (expected rank, marked windows)
   * - D3
     - The whole bench loaded the IP with 421 to 891 uA at fast_hot and 1 to 26 uA at slow_cold,
       outside the specified 20 to 200 uA.
     - the function and rank rows were judged outside the specification
     - The tile's switched capacitance and leakage are chosen per corner, for 27 to 174 uA of
       whole vdd load at every corner, activity and setpoint.
     - "Tile load" (its table)
   * - H1
     - A release from 200 to 20 uA at 0.45 V and slow_cold overshot to 0.518 V and came back at
       20 mV/us, because N_int comes down a quarter unit a cycle and the converter cannot sink
       current. No row sees a release.
     - no row, an unbounded excursion in use
     - The load_step bench releases the load 3 us after the step and prints the overshoot and the
       time back within 15 mV at every corner, for the datasheet.
     - the load_step bench (release_overshoot_mv, release_back_us)
   * - H2
     - A reset released under 200 uA with vdd at its setpoint took vdd down to 0.31 V at typ and
       0.30 V at slow_cold before the loop caught it, because N_int restarts from 0.
     - no row, the product's behaviour at reset
     - The datasheet is to state it, and every bench starts from 20 uA.
     - not built yet (datasheet); the regulation, load_step and whole benches start at 20 uA
   * - E1
     - A regulation bench that stepped its load and measured 1 us after 1 us of settling read about
       70 mV peak-to-peak at 200 uA and a mean 20 mV low at 0.50 V and slow_cold.
     - false fails of ripple, efficiency and vdd_error_500
     - Loads ramp over 1 us to each heavier plateau, and each plateau is measured over 1 us after
       0.6 us of settling (1 us at 0.50 V). The first plateau also waits for vset, which the start
       decision pulls towards 0.40 V for about 0.3 us.
     - the regulation bench at every corner
   * - E2
     - The plan's text gave the coarse step as a whole unit, which rang by 21 mV after the load
       step in the loop iteration.
     - step recovery fails at typ if the text were built
     - Half a unit a decision in a run of eight equal decisions, as the RTL and the loop iteration
       have it.
     - ``tests/test_loop.py``; the load_step bench
   * - E3
     - A 6 uW controller budget cannot hold, because the smallest always-clocked set of flops
       costs 10 to 14 uW at typ.
     - the no-load figure in use is about twice 12 uW
     - A 15 uW budget for the controller with 25 to 30 flops at 16 MHz. The no-load row judges the
       transistors, and the datasheet gives the overhead with the controller beside it.
     - not built yet (the flow's power report, the datasheet)
   * - E4
     - The CI budget did not add up, with the whole run at fast_hot alone at 76 to 88 minutes on
       896 devices.
     - CI at or over its 120-minute limit
     - Grouped drivers, a replica counter of our own flops (82 devices) and a tile of 100 devices
       take the top without the tile to about 600 devices. Ramped plateaus and run lengths from
       what each row needs, and a budget table from measured iteration rates.
     - the budget table in "Run time of the transistor benches"; CI's printed wall time
   * - E5
     - Energy per cycle goes as I/f and f rises 3.0 times from 0.42 to 0.48 V at typ, so with
       activity 0 preferring 0.48 V, activity 1 can prefer 0.42 V inside 200 uA only at fast_hot.
     - the tile rules contradicted each other at typ and slow_cold
     - Activity 1 prefers 0.42 V at fast_hot (by 8.9 %) and runs its setpoints in the other order
       at typ and slow_cold, with its energies more than 5 % apart there.
     - "Tile load"; the whole bench at every corner
   * - E6
     - Only a window's end gave up on a Gray move, so a replica resting at its balanced point still
       held the controller at the window's opening.
     - the product hangs with a stopped replica
     - Both ends give up after eight REFCLK periods without a Gray move, and the window is marked.
     - not built yet (controller bench case with a stopped replica); the RTL change was run once
       in a throwaway Icarus bench, not kept
   * - E7
     - The search compared a trial with the window before it, which need not be its reference.
     - the search can follow a wrong comparison
     - The search keeps its own best window and compares each trial with it.
     - not built yet (controller bench cases of the search, the model's search row)
   * - F1
     - Proposed: a window opened at the settle time-out is marked only where the comparator has not
       reversed four times, so that the slow_cold tile's forced cycle (coarse steps in every
       replica cycle) no longer marks the 0.42 V windows. At slow_cold, 30 uA and a trial from
       0.41 to 0.45 V the loop can sit in a self-sustained cycle of 14 up and 14 down decisions
       with coarse steps, whose time-out windows are off by up to 6.3 % in E_tot per N_clk and
       would then rank unmarked.
     - a wrong rank inside the 5 % band; the settling budget is 0.5 %
     - Not taken as proposed. The loop law was changed instead, so that the tile's forced cycle
       takes coarse steps up only and no setpoint move leaves a cycle with coarse steps, and the
       quiet count restarts only at a coarse step against the direction of the one before it
       (failure note "The whole bench's 0.42 V windows were marked at slow_cold").
     - ``tests/test_loop.py`` (the F1 cycle of the landed law, setpoint moves and the tile at three
       corners with one and two cycles of delay, the RTL against the iteration); not built yet:
       the controller bench case of a setpoint move at slow_cold
   * - J1
     - The IP drew 12.32 uW with no load at typ and 0.50 V.
     - breaks the overhead row
     - Comparator-clock trip at L = 1 um, clock input buffer a _2.
     - the overhead bench at 0.45 and 0.50 V
   * - K1
     - In 16 mismatch samples at fast_hot the comparator tripped from -13.0 to +8.5 mV off the
       setpoint (sigma 5.55 mV), against 6 mV at 3 sigma in the plan.
     - breaks mean Vdd with mismatch
     - Weak tail switch, latch devices 1/0.5 um, reset devices 0.3/1 um, input pair 7.8 um^2.
     - ``make offset`` (the sense path, 16 samples a corner); the regulation rows' three samples
