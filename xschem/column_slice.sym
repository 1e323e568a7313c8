v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -40 -100 -40 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=COL dir=in}
T {COL} -40 -76 0 0 0.2 0.2 {hcenter=true}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {OUT} 75 -6 0 1 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SMP dir=in}
T {SMP} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SMPB dir=in}
T {SMPB} -75 -26 0 0 0.2 0.2 {}
L 4 -40 100 -40 80 {}
B 5 -42.5 97.5 -37.5 102.5 {name=RD dir=in}
T {RD} -40 68 0 0 0.2 0.2 {hcenter=true}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=RDB dir=in}
T {RDB} 0 68 0 0 0.2 0.2 {hcenter=true}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=in}
T {VBP} -75 14 0 0 0.2 0.2 {}
L 4 40 -100 40 -80 {}
B 5 37.5 -102.5 42.5 -97.5 {name=VDD dir=inout}
T {VDD} 40 -76 0 0 0.2 0.2 {hcenter=true}
L 4 40 100 40 80 {}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {VSS} 40 68 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -14 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 2 0 0 0.25 0.25 {hcenter=true}
