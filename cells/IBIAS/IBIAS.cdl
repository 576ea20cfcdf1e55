* IBIAS: the unit current (10 uA) for the current-mode blocks. An rppd from VDD into the
* diode-connected NMOS MN1 sets D; MN2 mirrors it 1:1 and sinks the current at IB, on the block's
* Metal3 bias track. Written by hand (never derived from the layout). The rppd's l is one segment's
* (b bends, b + 1 segments), as the kit's PCell takes it; its body is the substrate (VSS). The
* guard rings (ptap1 on VSS, ntap1 on VDD) are wires in LVS. D is labelled in the layout, so that
* the bench ibias_dc can read the diode's VGS.
.SUBCKT IBIAS VDD VSS IB
*.PININFO VDD:P VSS:G IB:O
XR1 VDD D VSS rppd w=0.5u l=9.1u b=15 m=1
MN1 D D VSS VSS sg13_lv_nmos w=10u l=2u ng=2 m=1
MN2 IB D VSS VSS sg13_lv_nmos w=10u l=2u ng=2 m=1
.ENDS IBIAS
