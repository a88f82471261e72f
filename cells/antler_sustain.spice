* ----------------------------------------------------------------------------
* antler_sustain.spice    Sustaining amplifier top level
* ----------------------------------------------------------------------------
.include tia_core.spice
.include tia.spice
.include limiter.spice
.include peakdet.spice
.include vref.spice
.include comparator.spice
.include slicer.spice
.include bias.spice

.subckt antler_sustain snsp snsn drvp drvn code0 code1 code2 code3 below above clk vdd vss

* bias
xbias  vdd vss ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias

* signal path
xtia   snsp snsn outp outn code0 code1 code2 code3 ib_tia vdd vss tia
xlim   outp outn limp limn drvp drvn ib_lim idrv vdd vss limiter
xslc   limp limn clk ib_slc vdd vss slicer

* window detector
xpkd   outp outn pk rep ib_pkd vdd vss peakdet
xref   rep thlo thhi idrv ib_ref vdd vss vref
xcmplo thlo pk below ib_cmplo vdd vss comparator
xcmphi pk thhi above ib_cmphi vdd vss comparator

* ----------------------------------------------------------------------------
* Wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cwoutp outp vss 5f
cwoutn outn vss 5f
cwlimp limp vss 5f
cwlimn limn vss 5f
cwdrvp drvp vss 10f
cwdrvn drvn vss 10f
cwclk  clk  vss 10f
.ends antler_sustain
