* deliberate test stub of FAMJ_X1 for the hold bench's tests, not a cell: S and CO are ideal
* sources of the adder's function, S is moved by off x VDD in the state A=0 B=1 CI=1 and by early
* x VDD in the state A=0 B=0 CI=1, and flip_s or flip_co inverts an output's sense
.param off=0 early=0 flip_s=0 flip_co=0
.subckt FAMJ_X1 A B CI S CO VDD VSS
ba xa VSS v = v(A, VSS) > v(VDD, VSS) / 2 ? 1 : 0
bb xb VSS v = v(B, VSS) > v(VDD, VSS) / 2 ? 1 : 0
bc xc VSS v = v(CI, VSS) > v(VDD, VSS) / 2 ? 1 : 0
bsum xs VSS v = v(xa) + v(xb) + v(xc) - 2 * (v(xa) * v(xb) + v(xb) * v(xc) + v(xa) * v(xc)) + 4 * v(xa) * v(xb) * v(xc)
bmaj xm VSS v = v(xa) * v(xb) + v(xb) * v(xc) + v(xa) * v(xc) - 2 * v(xa) * v(xb) * v(xc)
bs S VSS v = v(VDD, VSS) * (abs(flip_s - v(xs)) + off * (1 - v(xa)) * v(xb) * v(xc) - early * (1 - v(xa)) * (1 - v(xb)) * v(xc))
bco CO VSS v = v(VDD, VSS) * abs(flip_co - v(xm))
.ends FAMJ_X1
