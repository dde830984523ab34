v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate buffer} 140 -320 0 0 0.4 0.4 {hcenter=true}
T {input clocked inverter} 520 -320 0 0 0.4 0.4 {hcenter=true}
T {storage loop} 940 -320 0 0 0.4 0.4 {hcenter=true}
T {output inverter} 1360 -320 0 0 0.4 0.4 {hcenter=true}
N 20 -240 20 -110 {lab=VDD}
N 20 210 20 240 {lab=VSS}
N 20 -50 20 0 {lab=gb}
N 20 0 20 50 {lab=gb}
N 20 110 20 130 {lab=n1}
N 20 130 20 150 {lab=n1}
N -40 -80 -20 -80 {lab=GATE}
N -40 80 -20 80 {lab=GATE}
N -40 180 -20 180 {lab=GATE}
N -40 -80 -40 0 {lab=GATE}
N -40 0 -40 80 {lab=GATE}
N -40 80 -40 180 {lab=GATE}
N -80 0 -40 0 {lab=GATE}
N 20 0 80 0 {lab=gb}
N 260 -240 260 -110 {lab=VDD}
N 260 210 260 240 {lab=VSS}
N 260 -50 260 0 {lab=g}
N 260 0 260 50 {lab=g}
N 260 110 260 130 {lab=n2}
N 260 130 260 150 {lab=n2}
N 200 -80 220 -80 {lab=gb}
N 200 80 220 80 {lab=gb}
N 200 180 220 180 {lab=gb}
N 200 -80 200 0 {lab=gb}
N 200 0 200 80 {lab=gb}
N 200 80 200 180 {lab=gb}
N 160 0 200 0 {lab=gb}
N 260 0 320 0 {lab=g}
N 540 -240 540 -210 {lab=VDD}
N 540 210 540 240 {lab=VSS}
N 540 -50 540 0 {lab=s}
N 540 0 540 50 {lab=s}
N 540 -150 540 -130 {lab=p3}
N 540 -130 540 -110 {lab=p3}
N 540 110 540 130 {lab=n3}
N 540 130 540 150 {lab=n3}
N 460 -180 500 -180 {lab=D}
N 460 -80 500 -80 {lab=gb}
N 460 80 500 80 {lab=g}
N 460 180 500 180 {lab=D}
N 540 0 600 0 {lab=s}
N 820 -240 820 -110 {lab=VDD}
N 820 210 820 240 {lab=VSS}
N 820 -50 820 0 {lab=sb}
N 820 0 820 50 {lab=sb}
N 820 110 820 130 {lab=n4}
N 820 130 820 150 {lab=n4}
N 760 -80 780 -80 {lab=s}
N 760 80 780 80 {lab=s}
N 760 180 780 180 {lab=s}
N 760 -80 760 0 {lab=s}
N 760 0 760 80 {lab=s}
N 760 80 760 180 {lab=s}
N 720 0 760 0 {lab=s}
N 820 0 880 0 {lab=sb}
N 1100 -240 1100 -210 {lab=VDD}
N 1100 210 1100 240 {lab=VSS}
N 1100 -50 1100 0 {lab=s}
N 1100 0 1100 50 {lab=s}
N 1100 -150 1100 -130 {lab=p5}
N 1100 -130 1100 -110 {lab=p5}
N 1100 110 1100 130 {lab=n5}
N 1100 130 1100 150 {lab=n5}
N 1020 -180 1060 -180 {lab=sb}
N 1020 -80 1060 -80 {lab=g}
N 1020 80 1060 80 {lab=gb}
N 1020 180 1060 180 {lab=sb}
N 1100 0 1160 0 {lab=s}
N 1380 -240 1380 -110 {lab=VDD}
N 1380 -50 1380 0 {lab=Q}
N 1380 0 1380 50 {lab=Q}
N 1380 110 1380 240 {lab=VSS}
N 1320 -80 1340 -80 {lab=s}
N 1320 80 1340 80 {lab=s}
N 1320 -80 1320 0 {lab=s}
N 1320 0 1320 80 {lab=s}
N 1280 0 1320 0 {lab=s}
N 1380 0 1440 0 {lab=Q}
N -120 -240 20 -240 {lab=VDD}
N -120 240 20 240 {lab=VSS}
N 20 -240 260 -240 {lab=VDD}
N 20 240 260 240 {lab=VSS}
N 260 -240 540 -240 {lab=VDD}
N 260 240 540 240 {lab=VSS}
N 540 -240 820 -240 {lab=VDD}
N 540 240 820 240 {lab=VSS}
N 820 -240 1100 -240 {lab=VDD}
N 820 240 1100 240 {lab=VSS}
N 1100 -240 1380 -240 {lab=VDD}
N 1100 240 1380 240 {lab=VSS}
C {ipin.sym} 460 -180 0 0 {name=p1 lab=D}
C {ipin.sym} -80 0 0 0 {name=p2 lab=GATE}
C {opin.sym} 1440 0 0 0 {name=p3 lab=Q}
C {iopin.sym} -120 -240 2 0 {name=p4 lab=VDD}
C {iopin.sym} -120 240 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1A
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 80 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN1B
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 180 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l4 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 0 2 0 {name=l5 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=MP2
l=0.13u
w=0.23u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -80 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 80 0 0 {name=MN2A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 80 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 180 0 0 {name=MN2B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 180 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 130 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 160 0 0 0 {name=l10 sig_type=std_logic lab=gb}
C {lab_pin.sym} 320 0 2 0 {name=l11 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=MP3B
l=0.30u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -180 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -80 0 0 {name=MP3A
l=0.30u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -80 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 80 0 0 {name=MN3A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 80 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=MN3B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 180 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -130 0 0 {name=l16 sig_type=std_logic lab=p3}
C {lab_pin.sym} 540 130 0 0 {name=l17 sig_type=std_logic lab=n3}
C {lab_pin.sym} 460 -80 0 0 {name=l18 sig_type=std_logic lab=gb}
C {lab_pin.sym} 460 80 0 0 {name=l19 sig_type=std_logic lab=g}
C {lab_pin.sym} 460 180 0 0 {name=l20 sig_type=std_logic lab=D}
C {lab_pin.sym} 600 0 2 0 {name=l21 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=MP4
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -80 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MN4A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 80 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MN4B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 180 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 130 0 0 {name=l25 sig_type=std_logic lab=n4}
C {lab_pin.sym} 720 0 0 0 {name=l26 sig_type=std_logic lab=s}
C {lab_pin.sym} 880 0 2 0 {name=l27 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -180 0 0 {name=MP5B
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -180 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -80 0 0 {name=MP5A
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -80 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 80 0 0 {name=MN5A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 80 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 180 0 0 {name=MN5B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 180 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -130 0 0 {name=l32 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1100 130 0 0 {name=l33 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1020 -180 0 0 {name=l34 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 -80 0 0 {name=l35 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 80 0 0 {name=l36 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1020 180 0 0 {name=l37 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1160 0 2 0 {name=l38 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -80 0 0 {name=MP6
l=0.13u
w=0.39u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -80 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 80 0 0 {name=MN6
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 80 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l43 sig_type=std_logic lab=s}
