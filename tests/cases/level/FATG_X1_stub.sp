* deliberate test stub of FATG_X1 for the level bench's tests, not a cell: H is an ideal source of
* XNOR(A, B) on an inner node h, moved by off x VDD towards the other rail in the state A=0 B=1
* CI=1 and by early x VDD in the state A=0 B=0 CI=1; flip inverts its sense; S and CO are tied low
.param off=0 early=0 flip=0
.subckt FATG_X1 A B CI S CO VDD VSS
ba xa VSS v = v(A, VSS) > v(VDD, VSS) / 2 ? 1 : 0
bb xb VSS v = v(B, VSS) > v(VDD, VSS) / 2 ? 1 : 0
bc xc VSS v = v(CI, VSS) > v(VDD, VSS) / 2 ? 1 : 0
bx xx VSS v = 1 - v(xa) - v(xb) + 2 * v(xa) * v(xb)
bh h VSS v = v(VDD, VSS) * (abs(flip - v(xx)) + off * (1 - v(xa)) * v(xb) * v(xc) - early * (1 - v(xa)) * (1 - v(xb)) * v(xc))
rs S VSS 1k
rco CO VSS 1k
.ends FATG_X1
