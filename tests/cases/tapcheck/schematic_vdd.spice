* tap
.subckt tap VDD
.ends
