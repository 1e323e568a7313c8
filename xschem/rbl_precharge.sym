v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=RBL dir=inout}
T {RBL} 55 -6 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PCB dir=in}
T {PCB} -55 -6 0 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -14 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 2 0 0 0.25 0.25 {hcenter=true}
