Design failures
===============

1. Bias supply sensitivity. The first beta multiplier moved 1.4% per 100 mV because of DIBL in the
   8x nfet. An nfet cascode with its own low-voltage gate bias brought it to 0.2% per 100 mV.
2. TIA folding sources. The pfet_01v8 needs about 1.2 V of gate drive at 110 uA, so the folding
   source and cascode did not fit under 1.8 V. Both now use pfet_01v8_lvt.
3. TIA common mode. The CMFB pairs in strong inversion left the output 60 mV below vcm. Wider
   pairs in moderate inversion cut the error to about 35 mV.
4. Slicer headroom. An nfet pair into a pfet mirror had no headroom at vdd - 0.3 V input common
   mode. The pair now folds into pfet cascodes.
5. loop_start noise step. inoise_spectrum is a scalar at one frequency, so indexing it failed and
   the injected noise kept its default. The index was removed.
