* The cells of bench loop_start
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__buf_2

* bias
.subckt bias vdd vss ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmn2 x n1 src vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
xmc2 n2 cas x vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmp2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xr1 src vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
xmp3 cas n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 cas cas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1 st1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 st2 vss st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3 st vss st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4 st n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
xms5 n2 st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1a ib_tia n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo1b ib_tia n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo2a ib_lim n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo2b ib_lim n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo3a ib_pkd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo3b ib_pkd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo4a ib_ref n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo4b ib_ref n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo5a ib_cmplo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo5b ib_cmplo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo6a ib_cmphi n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo6b ib_cmphi n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo7a ib_slc n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo7b ib_slc n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
.ends bias

* tia
.subckt tia_switch bit inp inn plp pln vcm vdd vss
xi1n bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n bitd bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p bitd bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n bitdb bitd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p bitdb bitd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpon inp bitd plp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpop inp bitdb plp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfn vcm bitb plp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfp vcm bit plp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnon inn bitd pln vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnop inn bitdb pln vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfn vcm bitb pln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfp vcm bit pln vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends tia_switch

.subckt tia inp inn outp outn code0 code1 code2 code3 ib vdd vss
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 vbp vbp pbs vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.46 as=0.46 pd=3.78 ps=3.78
xrb6 vdd pbs vss sky130_fd_pr__res_high_po_0p35 l=32
xmb5 vbn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb6 vbn vbn nbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb7 nbs vss vss sky130_fd_pr__res_high_po_0p35 l=23
xrt1 vdd rt1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt4 rt3 vcm vss sky130_fd_pr__res_high_po_0p35 l=50
xrb1 vcm rb1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb5 rb4 vss vss sky130_fd_pr__res_high_po_0p35 l=50
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xm1 fn inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm2 fp inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm3 fn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5 ad=6.38 as=6.38 pd=44.6 ps=44.6
xm4 fp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5 ad=6.38 as=6.38 pd=44.6 ps=44.6
xm5 outp vbp fn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm6 outn vbp fp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm7 outp vbn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm8 outn vbn sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 sn ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm10 sp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmc1 cmd outp cta vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2 cmc vcm cta vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc3 cmc vcm ctb vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc4 cmd outn ctb vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc5 cta ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc6 ctb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc7 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmc8 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp1 prp outp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrp2 prp inp inp inp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrn1 prn outn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrn2 prn inn inn inn sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfp1 inp outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfp2 inp outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfp3 inp outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfp4 inp outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfn1 inn outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfn2 inn outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfn3 inn outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfn4 inn outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp0_0 plp0 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn0_0 pln0 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs0 code0 inp inn plp0 pln0 vcm vdd vss tia_switch
xcp1_0 plp1 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp1_1 plp1 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn1_0 pln1 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn1_1 pln1 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs1 code1 inp inn plp1 pln1 vcm vdd vss tia_switch
xcp2_0 plp2 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_1 plp2 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_2 plp2 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_3 plp2 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_0 pln2 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_1 pln2 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_2 pln2 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_3 pln2 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs2 code2 inp inn plp2 pln2 vcm vdd vss tia_switch
xcp3_0 plp3 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_1 plp3 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_2 plp3 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_3 plp3 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_4 plp3 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_5 plp3 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_6 plp3 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_7 plp3 outp sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_0 pln3 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_1 pln3 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_2 pln3 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_3 pln3 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_4 pln3 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_5 pln3 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_6 pln3 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_7 pln3 outn sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs3 code3 inp inn plp3 pln3 vcm vdd vss tia_switch
cwip  inp   vss  4f
cwin  inn   vss  4f
cwop  outp  vss  6f
cwon  outn  vss  6f
cwfb1 outp  inp  1f
cwfb2 outn  inn  1f
.ends tia

* limiter
.subckt limiter inp inn limp limn drvp drvn ib idrv vdd vss
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 tail1 idrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail1 idrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tail1 idrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tail1 idrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd0 idrv idrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1 idrv idrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 tail2 idrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 tail2 idrv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 limn inp tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 limp inn tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr1 vdd limn vss sky130_fd_pr__res_high_po_0p35 l=14
xr2 vdd limp vss sky130_fd_pr__res_high_po_0p35 l=14
xr3 limp rap vss sky130_fd_pr__res_high_po_0p35 l=30
xr4 limn ran vss sky130_fd_pr__res_high_po_0p35 l=30
xc1 rap ran sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xr7 rap rcp vss sky130_fd_pr__res_high_po_0p35 l=80
xr8 ran rcn vss sky130_fd_pr__res_high_po_0p35 l=80
xc2 rcp rcn sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xm3 drvn rcp tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 drvp rcn tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr5 vdd drvn vss sky130_fd_pr__res_high_po_0p35 l=10.4
xr6 vdd drvp vss sky130_fd_pr__res_high_po_0p35 l=10.4
cwlp  limp  vss   5f
cwln  limn  vss   5f
cwap  rap   vss   2f
cwan  ran   vss   2f
cwcp  rcp   vss   2f
cwcn  rcn   vss   2f
cwdp  drvp  vss   10f
cwdn  drvn  vss   10f
.ends limiter

* slicer
.subckt slicer inp inn clk ib vdd vss
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc pc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmt1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1 f1 inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 f2 inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1a f1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1b f1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2a f2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2b f2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc1 m1 pc f1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 out pc f2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1 m1 m1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2 out m1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 mid out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp3 mid out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xmn4 clk mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw1    out  vss  2f
cw2    clk  vss  10f
.ends slicer

* peakdet
.subckt peakdet inp inn pk rep ib vdd vss
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb8 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb9 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 vdd inp pk vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 vdd inn pk vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xms1 pk ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch pk vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xra inp cm vss sky130_fd_pr__res_high_po_0p35 l=500
xrb inn cm vss sky130_fd_pr__res_high_po_0p35 l=500
xcm cm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xm3 vdd cm rep vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmr rep ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwpk  pk    vss   10f
cwrp  rep   vss   10f
.ends peakdet

* vref
.subckt vref rep thlo thhi idrv ib vdd vss
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb8 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb9 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0 pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3 pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt0 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq0 ve pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq1 ve pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq2 ve pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq3 ve pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq4 ve pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq1 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68
xm1 od vs tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 pg ve tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 od od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 pg od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vloop vr    vs    0
xcc pg vr sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmr0 vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr1 vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2 vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr3 vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr0 vr vr1 vss sky130_fd_pr__res_high_po_0p35 l=10.7
xrr1 vr1 vr2 vss sky130_fd_pr__res_high_po_0p35 l=10.7
xrr2 vr2 vr3 vss sky130_fd_pr__res_high_po_0p35 l=10.7
xrr3 vr3 vr4 vss sky130_fd_pr__res_high_po_0p35 l=10.7
xrr4 vr4 vr5 vss sky130_fd_pr__res_high_po_0p35 l=10.7
xrr5 vr5 vss vss sky130_fd_pr__res_high_po_0p35 l=10.7
xmd0 idrv pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd1 idrv pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 idrv pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd3 idrv pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme0 idrv pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme1 idrv pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme2 idrv pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme3 idrv pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme4 idrv pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme5 idrv pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme6 idrv pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme7 idrv pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms0 thhi pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu0 thhi pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu1 thlo pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2 thlo pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1 sc pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc0 sc sc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 rep sc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk0 rep ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk1 rep ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk2 rep ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra thhi thlo vss sky130_fd_pr__res_high_po_0p35 l=6.5
xrb thlo rep vss sky130_fd_pr__res_high_po_0p35 l=8.7
cwpg  pg    vss   5f
cwvr  vr    vss   5f
cwid  idrv  vss   20f
cwtl  thlo  vss   10f
cwth  thhi  vss   10f
.ends vref

* comparator
.subckt comparator inp inn out ib vdd vss
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 pbc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0 pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 tail pbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 o2 pbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 od inp tail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 o1 inn tail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3 od od vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 o1 od vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p o4 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n o4 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p out o4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n out o4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwo1  o1    vss   2f
cwot  out   vss   10f
.ends comparator

* sky130_fd_sc_hd__dfxtp_1
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 a_891_413# a_193_47# a_975_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 a_1059_315# a_891_413# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_466_413# a_27_47# a_561_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 a_634_159# a_27_47# a_891_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 a_381_47# a_193_47# a_466_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 VPWR D a_381_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 VPWR a_466_413# a_634_159# VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
X7 VGND a_466_413# a_634_159# VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
X8 a_1017_47# a_1059_315# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X9 a_1059_315# a_891_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 a_561_413# a_634_159# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X11 VPWR a_1059_315# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X12 a_891_413# a_27_47# a_1017_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X13 a_634_159# a_193_47# a_891_413# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X14 a_592_47# a_634_159# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X15 a_466_413# a_193_47# a_592_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X16 VGND a_27_47# a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X17 a_381_47# a_27_47# a_466_413# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X18 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X19 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X20 VPWR a_27_47# a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X21 VGND D a_381_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X22 a_975_413# a_1059_315# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X23 VGND a_1059_315# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__dfxtp_1

* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_1
