* tap
.subckt tap VSS
.ends
