Inputs of the measurement tests, written for them: waveform files in the layout that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames`.

| file | content |
|---|---|
| sine_and_clock.txt | 1 us of vdd = 0.45 V + 10 mV sine at 16 MHz, and a 50 MHz clock of 0.45 V |
| truncated.txt | the same, cut at 0.6 us |
| garbled.txt | the same, with one value that does not parse |
| no_clock.txt | the vdd column alone |
