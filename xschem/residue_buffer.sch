v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RB w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=nb}
T {l: 40k, ib sits 0.2 V above nb as cascode gate} -260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MBC l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=nb}
C {lab_pin.sym} -20 100 0 0 {name=l4 lab=ib}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=nbx}
C {lab_pin.sym} 20 100 0 0 {name=l6 lab=VSS}
T {w: same as MNPC density} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=nbx}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=VSS}
T {w: 5 uA, vgs about 0.3 V} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MSK l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l11 lab=fol}
C {lab_pin.sym} 280 300 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 320 330 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l14 lab=VSS}
T {w: 3 x MB0, 15 uA, saturated at 0.1 V} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNP l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l15 lab=npx}
C {lab_pin.sym} 580 300 0 0 {name=l16 lab=nbf}
C {lab_pin.sym} 620 330 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l18 lab=VSS}
T {w: half of MB0, 2.5 uA} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNPC l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 580 100 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 620 130 0 0 {name=l21 lab=npx}
C {lab_pin.sym} 620 100 0 0 {name=l22 lab=VSS}
T {w: cascode, so VDDA cannot move the pmos reference} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MPD l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 580 -500 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 620 -470 0 0 {name=l25 lab=pdx}
C {lab_pin.sym} 620 -500 0 0 {name=l26 lab=VDDA}
T {w: reference for the pmos sources} 640 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPDC l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l27 lab=pdx}
C {lab_pin.sym} 580 -300 0 0 {name=l28 lab=pgc}
C {lab_pin.sym} 620 -270 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 620 -300 0 0 {name=l30 lab=VDDA}
T {w: cascode of MPD} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPB l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 280 -200 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 320 -170 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 320 -200 0 0 {name=l34 lab=VDDA}
T {w: twice the density of MPSC} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RQ w=0.5u l=290u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 320 30 0 0 {name=l36 lab=pgc}
T {l: 150k, MPS vsd about 0.14 V} 360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNQC l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=pgc}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=nqx}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VSS}
T {w: cascode, keeps pgc on VDDA} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNQ l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l41 lab=nqx}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=nbf}
C {lab_pin.sym} 320 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l44 lab=VSS}
T {w: quarter of MB0, 1.25 uA} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MPV l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 880 -500 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 920 -470 0 0 {name=l47 lab=vcas}
C {lab_pin.sym} 920 -500 0 0 {name=l48 lab=VDDA}
T {w: copy of MPD, no room for a cascode} 940 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MR l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l49 lab=vcas}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=vcas}
C {lab_pin.sym} 920 -170 0 0 {name=l51 lab=vq}
C {lab_pin.sym} 920 -200 0 0 {name=l52 lab=VSS}
T {w: denser than MC, lifts casc above vq} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MQ l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l53 lab=vq}
C {lab_pin.sym} 880 100 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 920 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l56 lab=vq}
T {w: vq about 0.55 V above VSS} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MC l=0.5u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l58 lab=vcas}
C {lab_pin.sym} 1220 -270 0 0 {name=l59 lab=casc}
C {lab_pin.sym} 1220 -300 0 0 {name=l60 lab=VSS}
T {w: low vgs, keeps vcas under 1 V at 1.08 V} 1240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MF l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l61 lab=casc}
C {lab_pin.sym} 1180 -100 0 0 {name=l62 lab=in}
C {lab_pin.sym} 1220 -70 0 0 {name=l63 lab=fol}
C {lab_pin.sym} 1220 -100 0 0 {name=l64 lab=VSS}
T {w/l: lowest vgs for 40 fF on the input} 1240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=RF w=0.5u l=83u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 0 {name=l65 lab=fol}
C {lab_pin.sym} 1500 -70 0 0 {name=l66 lab=flt}
T {l: 43k, with MS about 45 ns on 1 pF, for the noise and ripple budgets} 1540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MS l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l67 lab=flt}
C {lab_pin.sym} 1780 -100 0 0 {name=l68 lab=holdb}
C {lab_pin.sym} 1820 -70 0 0 {name=l69 lab=hld}
C {lab_pin.sym} 1820 -100 0 0 {name=l70 lab=VSS}
T {w/l: 1.3k at 0.4 V, ss, so the bypassed filter settles in a few ns} 1840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MD l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l71 lab=hld}
C {lab_pin.sym} 2080 -100 0 0 {name=l72 lab=holdd}
C {lab_pin.sym} 2120 -70 0 0 {name=l73 lab=hld}
C {lab_pin.sym} 2120 -100 0 0 {name=l74 lab=VSS}
T {w: two thirds of MS, since more than half of its charge goes to hld} 2140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CH model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l75 lab=hld}
C {lab_pin.sym} 2100 230 0 0 {name=l76 lab=VSS}
T {1 pF hold} 2140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 0 {name=l77 lab=vinv}
C {lab_pin.sym} 1780 -500 0 0 {name=l78 lab=hold}
C {lab_pin.sym} 1820 -470 0 0 {name=l79 lab=holdb}
C {lab_pin.sym} 1820 -500 0 0 {name=l80 lab=vinv}
T {w: logic, switch turns off first} 1840 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 0 {name=l81 lab=holdb}
C {lab_pin.sym} 1780 -700 0 0 {name=l82 lab=hold}
C {lab_pin.sym} 1820 -670 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 -700 0 0 {name=l84 lab=VSS}
T {w: logic} 1840 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 0 {name=l85 lab=vinv}
C {lab_pin.sym} 2080 -500 0 0 {name=l86 lab=holdb}
C {lab_pin.sym} 2120 -470 0 0 {name=l87 lab=holdd}
C {lab_pin.sym} 2120 -500 0 0 {name=l88 lab=vinv}
T {w: logic, then the dummy turns on} 2140 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -700 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 0 {name=l89 lab=holdd}
C {lab_pin.sym} 2080 -700 0 0 {name=l90 lab=holdb}
C {lab_pin.sym} 2120 -670 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 -700 0 0 {name=l92 lab=VSS}
T {w: logic} 2140 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MPS l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l93 lab=VDDA}
C {lab_pin.sym} 2380 -500 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 2420 -470 0 0 {name=l95 lab=psx}
C {lab_pin.sym} 2420 -500 0 0 {name=l96 lab=VDDA}
T {w: 6 x MPD, 15 uA} 2440 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MPSC l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l97 lab=psx}
C {lab_pin.sym} 2380 -300 0 0 {name=l98 lab=pgc}
C {lab_pin.sym} 2420 -270 0 0 {name=l99 lab=res}
C {lab_pin.sym} 2420 -300 0 0 {name=l100 lab=VDDA}
T {w: cascode for supply rejection} 2440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPF l=0.35u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l101 lab=res}
C {lab_pin.sym} 2380 -100 0 0 {name=l102 lab=hld}
C {lab_pin.sym} 2420 -70 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 -100 0 0 {name=l104 lab=res}
T {w/l: own well on res, small gate, since RES still settling at the hold edge pulls hld through it} 2440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CV model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l105 lab=vcas}
C {lab_pin.sym} 1200 230 0 0 {name=l106 lab=VSS}
T {600f: vcas held to VSS} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -700 0 0 {name=CP model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -730 0 0 {name=l107 lab=pg}
C {lab_pin.sym} 300 -670 0 0 {name=l108 lab=VDDA}
T {340f: gate follows VDDA} 340 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CPC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l109 lab=pgc}
C {lab_pin.sym} 300 -370 0 0 {name=l110 lab=VDDA}
T {340f: gate follows VDDA} 340 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CB model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l111 lab=nb}
C {lab_pin.sym} 0 -270 0 0 {name=l112 lab=VSS}
T {340f: sink gate held to VSS} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=CBC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 0 0 {name=l113 lab=ib}
C {lab_pin.sym} -300 -270 0 0 {name=l114 lab=VSS}
T {340f: cascode gate held to VSS} -260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 300 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l115 lab=fol}
C {lab_pin.sym} 2700 330 0 0 {name=l116 lab=VSS}
T {3f: wire} 2740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2850 300 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2850 270 0 0 {name=l117 lab=casc}
C {lab_pin.sym} 2850 330 0 0 {name=l118 lab=VSS}
T {2f: wire} 2890 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l119 lab=vcas}
C {lab_pin.sym} 3000 330 0 0 {name=l120 lab=VSS}
T {2f: wire} 3040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3150 300 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3150 270 0 0 {name=l121 lab=vq}
C {lab_pin.sym} 3150 330 0 0 {name=l122 lab=VSS}
T {1f: wire} 3190 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 300 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 270 0 0 {name=l123 lab=pg}
C {lab_pin.sym} 3300 330 0 0 {name=l124 lab=VSS}
T {3f: wire} 3340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3450 300 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3450 270 0 0 {name=l125 lab=pgc}
C {lab_pin.sym} 3450 330 0 0 {name=l126 lab=VSS}
T {3f: wire} 3490 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=l127 lab=pdx}
C {lab_pin.sym} 3600 330 0 0 {name=l128 lab=VSS}
T {1f: wire} 3640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3750 300 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3750 270 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 3750 330 0 0 {name=l130 lab=VSS}
T {1f: wire} 3790 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 300 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3900 270 0 0 {name=l131 lab=nqx}
C {lab_pin.sym} 3900 330 0 0 {name=l132 lab=VSS}
T {1f: wire} 3940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4050 300 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4050 270 0 0 {name=l133 lab=npx}
C {lab_pin.sym} 4050 330 0 0 {name=l134 lab=VSS}
T {1f: wire} 4090 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 300 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 270 0 0 {name=l135 lab=nb}
C {lab_pin.sym} 4200 330 0 0 {name=l136 lab=VSS}
T {3f: wire} 4240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4350 300 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4350 270 0 0 {name=l137 lab=nbx}
C {lab_pin.sym} 4350 330 0 0 {name=l138 lab=VSS}
T {1f: wire} 4390 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 300 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 270 0 0 {name=l139 lab=psx}
C {lab_pin.sym} 4500 330 0 0 {name=l140 lab=VSS}
T {2f: wire} 4540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4650 300 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4650 270 0 0 {name=l141 lab=flt}
C {lab_pin.sym} 4650 330 0 0 {name=l142 lab=VSS}
T {2f: wire} 4690 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 300 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4800 270 0 0 {name=l143 lab=hld}
C {lab_pin.sym} 4800 330 0 0 {name=l144 lab=VSS}
T {3f: wire} 4840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4950 300 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4950 270 0 0 {name=l145 lab=holdb}
C {lab_pin.sym} 4950 330 0 0 {name=l146 lab=VSS}
T {2f: wire} 4990 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5100 300 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5100 270 0 0 {name=l147 lab=holdd}
C {lab_pin.sym} 5100 330 0 0 {name=l148 lab=VSS}
T {2f: wire} 5140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 0 0 0 {name=RNF w=0.5u l=338u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -30 0 0 {name=l149 lab=nb}
C {lab_pin.sym} -600 30 0 0 {name=l150 lab=nbf}
T {l: 1M, 2 us with CNF} -560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 300 0 0 {name=CNF model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} -600 270 0 0 {name=l151 lab=nbf}
C {lab_pin.sym} -600 330 0 0 {name=l152 lab=VSS}
T {2 pF: nbf held to VSS} -560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -900 0 0 0 {name=RINV w=0.5u l=338u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -30 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} -900 30 0 0 {name=l154 lab=vinv}
T {l: 1M, 1 us with CINV} -860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 300 0 0 {name=CINV model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -900 270 0 0 {name=l155 lab=vinv}
C {lab_pin.sym} -900 330 0 0 {name=l156 lab=VSS}
T {1 pF: quiet rail for the hold drivers} -860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5250 300 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5250 270 0 0 {name=l157 lab=nbf}
C {lab_pin.sym} 5250 330 0 0 {name=l158 lab=VSS}
T {3f: wire} 5290 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5400 300 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5400 270 0 0 {name=l159 lab=vinv}
C {lab_pin.sym} 5400 330 0 0 {name=l160 lab=VSS}
T {2f: wire} 5440 250 0 0 0.2 0.2 {}
T {MNP and MNQ take nb through RNF to keep the VDDA ripple of the bias current out of RES while it is held. MSK stays on nb, since its drain swings with the input and would kick a filtered gate.} -900 -900 0 0 0.3 0.3 {}
T {The hold drivers run from vinv, so the dummy MD, which is on while holding, does not couple VDDA into hld.} -900 -850 0 0 0.3 0.3 {}
T {The bypass drivers run from VDDA, because they switch at every fold and would pull vinv down through RINV (0.4 V at a 50 ns fold period). MBD then couples VDDA ripple into flt while tracking, which moves the ripple figure by less than 0.001 fC.} -900 -800 0 0 0.3 0.3 {}
T {vcas is referred to VSS through MR and MQ, so VDDA ripple does not reach the follower drain.} 600 -900 0 0 0.3 0.3 {}
T {MD turns on one inverter delay after MS is off, so it takes back the charge MS leaves on hld.} 1700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MBP l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l161 lab=fol}
C {lab_pin.sym} 1480 -400 0 0 {name=l162 lab=byps}
C {lab_pin.sym} 1520 -370 0 0 {name=l163 lab=flt}
C {lab_pin.sym} 1520 -400 0 0 {name=l164 lab=VSS}
T {w/l: 1.3k at 0.4 V, ss, 4 fF of gate} 1540 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MBD l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l165 lab=flt}
C {lab_pin.sym} 1480 -600 0 0 {name=l166 lab=bypd}
C {lab_pin.sym} 1520 -570 0 0 {name=l167 lab=flt}
C {lab_pin.sym} 1520 -600 0 0 {name=l168 lab=VSS}
T {w: half of MBP} 1540 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1100 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 1180 -1100 0 0 {name=l170 lab=bypass}
C {lab_pin.sym} 1220 -1070 0 0 {name=l171 lab=bypn}
C {lab_pin.sym} 1220 -1100 0 0 {name=l172 lab=VDDA}
T {w: logic} 1240 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1300 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1330 0 0 {name=l173 lab=bypn}
C {lab_pin.sym} 1180 -1300 0 0 {name=l174 lab=bypass}
C {lab_pin.sym} 1220 -1270 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 -1300 0 0 {name=l176 lab=VSS}
T {w: logic} 1240 -1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1100 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1130 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 1480 -1100 0 0 {name=l178 lab=bypn}
C {lab_pin.sym} 1520 -1070 0 0 {name=l179 lab=byps}
C {lab_pin.sym} 1520 -1100 0 0 {name=l180 lab=VDDA}
T {w: logic, drives MBP} 1540 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1300 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1330 0 0 {name=l181 lab=byps}
C {lab_pin.sym} 1480 -1300 0 0 {name=l182 lab=bypn}
C {lab_pin.sym} 1520 -1270 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 -1300 0 0 {name=l184 lab=VSS}
T {w: logic} 1540 -1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1100 0 0 {name=MI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1130 0 0 {name=l185 lab=VDDA}
C {lab_pin.sym} 1780 -1100 0 0 {name=l186 lab=byps}
C {lab_pin.sym} 1820 -1070 0 0 {name=l187 lab=bypd}
C {lab_pin.sym} 1820 -1100 0 0 {name=l188 lab=VDDA}
T {w: logic, then the dummy turns on} 1840 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1300 0 0 {name=MI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -1330 0 0 {name=l189 lab=bypd}
C {lab_pin.sym} 1780 -1300 0 0 {name=l190 lab=byps}
C {lab_pin.sym} 1820 -1270 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1820 -1300 0 0 {name=l192 lab=VSS}
T {w: logic} 1840 -1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5550 300 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5550 270 0 0 {name=l193 lab=bypn}
C {lab_pin.sym} 5550 330 0 0 {name=l194 lab=VSS}
T {1f: wire} 5590 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5700 300 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5700 270 0 0 {name=l195 lab=byps}
C {lab_pin.sym} 5700 330 0 0 {name=l196 lab=VSS}
T {2f: wire} 5740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5850 300 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5850 270 0 0 {name=l197 lab=bypd}
C {lab_pin.sym} 5850 330 0 0 {name=l198 lab=VSS}
T {2f: wire} 5890 250 0 0 0.2 0.2 {}
T {MBP shorts RF from the start of a fold until fol has taken the step, so a capture soon after a fold does not hold the lag of the filter. It sits on the flt side of MS, so folds while RES is held leave hld alone. MBD turns on one inverter delay after MBP is off and takes back its charge.} 1200 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=hold}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=bypass}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=ib}
C {opin.sym} -300 -80 0 0 {name=p7 lab=res}
