* Bias and calibration ladder
.subckt bias vdd vss vtop sel_lo sel_hi nbias pbias vref vcal

* Beta multiplier, K = 4
* Cascodes hold the drains of xm2, xm3 and xm4 still when vdd moves, so the bias current moves by
* well under 1 % from 1.71 to 1.89 V where the plain core moved by 4 %, which nbias, the ring's
* offset and the regulator's reference would carry into the ring's supply pushing.
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference device mirrored by the ring and pump, 10 uA
xm2 n2 nbias ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units of xm1 give K = 4
xm2c pbias vcn n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, holds xm2's drain near 0.2 to 0.34 V
xm3 p3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xm4, low threshold for the cascode's room at 1.71 V, long for matching
xm3c nbias vcp p3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, gives xm3 the drain of xm4
xm4 p4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference device for pfet mirrors, 10 uA
xm4c pbias vcp p4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, wide-swing, xm4's gate taken below it
xrs ns vss vss sky130_fd_pr__res_high_po_1p41 l=37.6 $ sets 10 uA at tt

* Cascode gates
* vcp comes from a resistor, so it is there before the bias starts and the kick below reaches nbias.
xmcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, about 1 V below vdd at 1 uA, leaves xm3 and xm4 0.2 V
xrcp vcp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=93 $ about 600 kOhm, 1 uA
xmcn1 vcn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the bias current, so vcn follows the bias and not vdd
xmcn2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, 1.05 to 1.27 V

* Start-up
* Leaving the zero state needs only vdd above one threshold: with nbias at vss, xm6 is off, xm5 lifts
* sx to vdd and xm7 pulls pbias down, so xm3 feeds nbias. In operation xm6 sinks twice the bias
* current against the 1 uA of xm5, so sx sits near vss and xm7 is off.
xm5 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xm6 sx nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xm1, tracks the bias current at every corner
xm7 pbias sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick device, off in operation

* Bias decoupling
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xcp vdd pbias sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* Ladder, 24 equal units of 360 Ohm from vss to vtop
* vtop is the regulator's 1.2 V, which does not follow vdd, so the taps and vref hold where the
* trim put them at both supply ends. It lies within 1.19 to 1.23 V over the corners and
* temperature ends. 8.6 kOhm in all keeps every tap at or below 2.1 kOhm and takes 140 uA from vtop.
* vref at unit 11, taps at units 14, 17 and 20 (0.55, 0.70, 0.85 and 1.00 V at 1.2 V)
xrl1 vss lad1 vss sky130_fd_pr__res_high_po_2p85 l=1.90 $ unit, wide for matching
xrl2 lad1 lad2 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl3 lad2 lad3 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl4 lad3 lad4 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl5 lad4 lad5 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl6 lad5 lad6 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl7 lad6 lad7 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl8 lad7 lad8 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl9 lad8 lad9 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl10 lad9 lad10 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl11 lad10 vref vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl12 vref lad12 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl13 lad12 lad13 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl14 lad13 tap_lo vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl15 tap_lo lad15 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl16 lad15 lad16 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl17 lad16 tap_mid vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl18 tap_mid lad18 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl19 lad18 lad19 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl20 lad19 tap_hi vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl21 tap_hi lad21 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl22 lad21 lad22 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl23 lad22 lad23 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl24 lad23 vtop vss sky130_fd_pr__res_high_po_2p85 l=1.90
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, filters vref

* Select decoder
* Minimum devices, the selects are static during a hold
xmi1n slb sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p slb sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n shb sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p shb sel_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3n en_lo slb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p en_lo slb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en_mid = nor(sel_lo, sel_hi)
xmo1n en_mid sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo2n en_mid sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo1p om1 sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmo2p en_mid sel_hi om1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmi4n en_mid_b en_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4p en_mid_b en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en_hi = nor(sel_lo, not sel_hi), so sel_lo wins when both are set
xmo3n en_hi sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo4n en_hi shb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo3p om2 sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmo4p en_hi shb om2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmi5n en_hi_b en_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi5p en_hi_b en_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Tap selector
xtln vcal en_lo tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair, wide enough to add under 1 kOhm to the 0.67 to 1.05 V taps
xtlp vcal slb tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtmn vcal en_mid tap_mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtmp vcal en_mid_b tap_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xthn vcal en_hi tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xthp vcal en_hi_b tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Estimated wire loads
cw_ns ns vss 3f
cw_n2 n2 vss 2f
cw_p3 p3 vss 2f
cw_p4 p4 vss 2f
cw_vcp vcp vss 2f
cw_vcn vcn vss 2f
cw_sx sx vss 2f
cw_slb slb vss 2f
cw_shb shb vss 2f
cw_en_lo en_lo vss 2f
cw_en_mid en_mid vss 2f
cw_en_mid_b en_mid_b vss 2f
cw_en_hi en_hi vss 2f
cw_en_hi_b en_hi_b vss 2f
cw_om1 om1 vss 1f
cw_om2 om2 vss 1f
cw_tap_lo tap_lo vss 3f
cw_tap_mid tap_mid vss 3f
cw_tap_hi tap_hi vss 3f
cw_vcal vcal vss 5f
.ends bias
