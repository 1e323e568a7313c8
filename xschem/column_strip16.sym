v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -60 -100 -60 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=COL[15:0] dir=in}
T {COL[15:0]} -60 -76 0 0 0.2 0.2 {hcenter=true}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SMP dir=in}
T {SMP} -95 -46 0 0 0.2 0.2 {}
L 4 -60 100 -60 80 {}
B 5 -62.5 97.5 -57.5 102.5 {name=RD[15:0] dir=in}
T {RD[15:0]} -60 68 0 0 0.2 0.2 {hcenter=true}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=RDB[15:0] dir=in}
T {RDB[15:0]} 0 68 0 0 0.2 0.2 {hcenter=true}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=IBIAS dir=inout}
T {IBIAS} -95 14 0 0 0.2 0.2 {}
L 4 60 -100 60 -80 {}
B 5 57.5 -102.5 62.5 -97.5 {name=VDD dir=inout}
T {VDD} 60 -76 0 0 0.2 0.2 {hcenter=true}
L 4 60 100 60 80 {}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
T {VSS} 60 68 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -14 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 2 0 0 0.25 0.25 {hcenter=true}
