v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=E dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=GCLK dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -62 0 0 0.2 0.2 {}
T {CLK} -75 -26 0 0 0.2 0.2 {}
T {E} -75 14 0 0 0.2 0.2 {}
T {GCLK} 75 -26 0 1 0.2 0.2 {}
T {VDD} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 34 0 0 0.2 0.2 {hcenter=true}
