v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} 60 -320 0 0 0.4 0.4 {hcenter=true}
T {second clock inverter} 270 -400 0 0 0.4 0.4 {hcenter=true}
T {input clocked inverter} 620 -320 0 0 0.4 0.4 {hcenter=true}
T {forward inverter} 1240 -320 0 0 0.4 0.4 {hcenter=true}
T {feedback clocked inverter} 1860 -320 0 0 0.4 0.4 {hcenter=true}
T {NAND2} 2540 -320 0 0 0.4 0.4 {hcenter=true}
T {output inverter} 3100 -320 0 0 0.4 0.4 {hcenter=true}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=E}
C {opin.sym} 3400 0 0 0 {name=p3 lab=GCLK}
C {iopin.sym} -200 -240 2 0 {name=p4 lab=VDD}
C {iopin.sym} -200 240 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP0
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -110 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 2 0 {name=l3 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 -80 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 80 0 0 {name=MN0
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 80 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 50 2 0 {name=l6 sig_type=std_logic lab=cb}
C {lab_pin.sym} 140 110 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 80 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -80 0 0 {name=MP1B
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -80 0 0 {name=l9 sig_type=std_logic lab=E}
C {lab_pin.sym} 460 -110 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -50 2 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 -80 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -80 0 0 {name=MP1A
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -80 0 0 {name=l13 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 580 -110 2 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 580 -50 2 0 {name=l15 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 -80 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 80 0 0 {name=MN1A
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 80 0 0 {name=l17 sig_type=std_logic lab=cb}
C {lab_pin.sym} 700 50 2 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 700 110 2 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 80 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MN1B
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 80 0 0 {name=l21 sig_type=std_logic lab=E}
C {lab_pin.sym} 820 50 2 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 110 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 80 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -80 0 0 {name=MP2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -80 0 0 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1140 -110 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -50 2 0 {name=l27 sig_type=std_logic lab=s}
C {lab_pin.sym} 1140 -80 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 80 0 0 {name=MN2A
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 80 0 0 {name=l29 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1260 50 2 0 {name=l30 sig_type=std_logic lab=s}
C {lab_pin.sym} 1260 110 2 0 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1260 80 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 80 0 0 {name=MN2B
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 80 0 0 {name=l33 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1380 50 2 0 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 110 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 80 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -80 0 0 {name=MP3B
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -80 0 0 {name=l37 sig_type=std_logic lab=s}
C {lab_pin.sym} 1700 -110 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -50 2 0 {name=l39 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1700 -80 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=MP3A
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -80 0 0 {name=l41 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1820 -110 2 0 {name=l42 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1820 -50 2 0 {name=l43 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 -80 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 80 0 0 {name=MN3A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 80 0 0 {name=l45 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 1940 50 2 0 {name=l46 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1940 110 2 0 {name=l47 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1940 80 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 80 0 0 {name=MN3B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 80 0 0 {name=l49 sig_type=std_logic lab=s}
C {lab_pin.sym} 2060 50 2 0 {name=l50 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2060 110 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 80 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -80 0 0 {name=MP4A
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2340 -80 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2380 -110 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -50 2 0 {name=l55 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2380 -80 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -80 0 0 {name=MP4B
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -80 0 0 {name=l57 sig_type=std_logic lab=s}
C {lab_pin.sym} 2500 -110 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -50 2 0 {name=l59 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2500 -80 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 80 0 0 {name=MN4A
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 80 0 0 {name=l61 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2620 50 2 0 {name=l62 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2620 110 2 0 {name=l63 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2620 80 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 80 0 0 {name=MN4B
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2700 80 0 0 {name=l65 sig_type=std_logic lab=s}
C {lab_pin.sym} 2740 50 2 0 {name=l66 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2740 110 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 80 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -80 0 0 {name=MP5
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -80 0 0 {name=l69 sig_type=std_logic lab=nc}
C {lab_pin.sym} 3060 -110 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 -50 2 0 {name=l71 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} 3060 -80 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 80 0 0 {name=MN5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3140 80 0 0 {name=l73 sig_type=std_logic lab=nc}
C {lab_pin.sym} 3180 50 2 0 {name=l74 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} 3180 110 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 80 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=MP6
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -80 0 0 {name=l77 sig_type=std_logic lab=cb}
C {lab_pin.sym} 260 -110 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -50 2 0 {name=l79 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 260 -80 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MN6
l=0.13u
w=0.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 80 0 0 {name=l81 sig_type=std_logic lab=cb}
C {lab_pin.sym} 320 50 2 0 {name=l82 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 320 110 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 80 2 0 {name=l84 sig_type=std_logic lab=VSS}
