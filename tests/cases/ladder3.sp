three-segment column-bus ladder for the settling model test
vstep src 0 pwl(0 0 1n 0 1.001n 1)
ron1 src n1 2k
cx1 n1 0 1.5p
rseg1 n1 n2 1k
cx2 n2 0 1p
rseg2 n2 n3 1k
cx3 n3 0 1p
rseg3 n3 ny 1k
cy ny 0 1p
ron2 ny nz 2k
cz nz 0 2p
.control
tran 0.05n 400n
meas tran t993 when v(nz)=0.993 rise=1
let settle = t993 - 1n
echo "settle $&settle"
.endc
.end
