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
6. Single-pole RC in the limiter. One pole near 60 degrees gave only 58 degrees of large-signal
   lag, because a limited square wave crosses zero ahead of its fundamental. Two tapered RC
   sections now set the lag.
7. Peak-detector replica. Averaging two followers through 50 kOhm drew more AC current than the
   1 uA bias, so the replica peak-detected. One follower now sits on the common mode, taken
   through 2 x 0.5 MOhm.
8. Reference headroom. An OTA driving pfet sources into a 1.2 V node left its output below its
   tail at ss_cold, because the pfet threshold is near 1 V. The OTA now has nfet inputs at Vbe.
9. Drive amplitude at ss_cold. With stage 1 fed from the PTAT bias the drive fell 10%. Both limiter
   tails now mirror idrv.
10. Detector settling. A 0.5 uA droop on 9 pF left 7.7 mV after 800 ns. It is now 1 uA on 7.4 pF,
    with the thresholds fitted again.
11. Calibrator co-simulation. A .noise analysis before the transient started the Icarus process,
    which can run only once, so the calibrator stayed idle in the transient. The start-up noise
    density is now a parameter taken from an earlier .noise run.
