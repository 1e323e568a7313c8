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
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
T {A} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
T {B} 55 -6 0 1 0.2 0.2 {}
L 4 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=CK dir=in}
T {CK} -20 -36 0 0 0.2 0.2 {hcenter=true}
L 4 -20 60 -20 40 {}
B 5 -22.5 57.5 -17.5 62.5 {name=CKB dir=in}
T {CKB} -20 28 0 0 0.2 0.2 {hcenter=true}
L 4 20 -60 20 -40 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
T {VDD} 20 -36 0 0 0.2 0.2 {hcenter=true}
L 4 20 60 20 40 {}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {VSS} 20 28 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -14 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 2 0 0 0.25 0.25 {hcenter=true}
