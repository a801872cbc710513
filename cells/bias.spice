* Bias and calibration ladder
.subckt bias vdd vss sel_lo sel_hi nbias pbias vref vcal

* Beta multiplier, K = 4
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference device mirrored by the ring and pump, 10 uA
xm2 pbias nbias ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units of xm1 give K = 4
xm3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xm4
xm4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference device for pfet mirrors, 10 uA
xrs ns vss vss sky130_fd_pr__res_high_po_1p41 l=37.6 $ sets 10 uA at tt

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

* Ladder, 36 equal units of 360 Ohm from vss to vdd
* 13 kOhm in all keeps every tap below 4 kOhm at ss for 0.26 mW at tt
* vref at unit 11, taps at units 14, 17 and 20 (0.70, 0.85 and 1.00 V at 1.8 V)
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
xrl24 lad23 lad24 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl25 lad24 lad25 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl26 lad25 lad26 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl27 lad26 lad27 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl28 lad27 lad28 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl29 lad28 lad29 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl30 lad29 lad30 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl31 lad30 lad31 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl32 lad31 lad32 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl33 lad32 lad33 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl34 lad33 lad34 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl35 lad34 lad35 vss sky130_fd_pr__res_high_po_2p85 l=1.90
xrl36 lad35 vdd vss sky130_fd_pr__res_high_po_2p85 l=1.90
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
