Inputs of the tests, written for them: waveform files in the layout that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames`, and a decision sequence.

| file | content |
|---|---|
| sine_and_clock.txt | 1 us of vdd = 0.45 V + 10 mV sine at 16 MHz, and a 50 MHz clock of 0.45 V |
| truncated.txt | the same, cut at 0.6 us |
| garbled.txt | the same, with one value that does not parse |
| no_clock.txt | the vdd column alone |
| law_decisions.txt | 906 comparator decisions (1 or -1, one a line) for the controller against the loop iteration's law. It starts with -1, so the start-up ceiling stays off, and has long runs both ways, both clamps and random runs |
