* ----------------------------------------------------------------------------
* bvd_resonator.spice    Differential BVD resonator bench model
* ----------------------------------------------------------------------------
* The N half is weaker by mis: Rm and Lm rise and Cm falls by the same share,
* so both halves keep f0 and Q. Its drive electrode couples more by mis, which
* leaves each sense node with mis times cft of uncancelled feedthrough.
* Set noisy=0 to make the motional resistors noiseless.

.subckt bvd_resonator drvp drvn snsp snsn rm=300k q=20 f0=10meg mis=0.02 cft=30f noisy=1

* motional arm, P half
rmp  drvp mp1  r={rm}           noisy={noisy}
lmp  mp1  mp2  {q*rm/(6.283185307*f0)}
cmp  mp2  snsp {1/(6.283185307*f0*q*rm)}

* motional arm, N half
rmn  drvn mn1  r={rm*(1+mis)}   noisy={noisy}
lmn  mn1  mn2  {(1+mis)*q*rm/(6.283185307*f0)}
cmn  mn2  snsn {1/((1+mis)*6.283185307*f0*q*rm)}

* feedthrough
cfpp drvp snsp {cft}
cfpn drvp snsn {cft}
cfnn drvn snsn {cft*(1+mis)}
cfnp drvn snsp {cft*(1+mis)}

.ends bvd_resonator
