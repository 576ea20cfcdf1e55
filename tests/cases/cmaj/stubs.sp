* KUBAF test stubs for the bench cmaj_swing: IBIAS as a 10 uA sink, TERM_IV as a 40 kohm load, and a
* CMAJ_X1 whose output current in each input state is a parameter i000 .. i111 (in uA)
.param i000=0 i001=0 i010=0 i011=10 i100=0 i101=10 i110=10 i111=10
.subckt IBIAS VDD VSS IB
iib IB VSS 10u
.ends IBIAS
.subckt TERM_IV VDD VSS OUT
rt VDD OUT 40k
.ends TERM_IV
.subckt CMAJ_X1 A B C IB OUT VDD VSS
rib IB VDD 10k
bout OUT VSS i = 1e-6 * (
+ (v(A) < 0.6) * (v(B) < 0.6) * (v(C) < 0.6) * i000 + (v(A) < 0.6) * (v(B) < 0.6) * (v(C) > 0.6) * i001
+ + (v(A) < 0.6) * (v(B) > 0.6) * (v(C) < 0.6) * i010 + (v(A) < 0.6) * (v(B) > 0.6) * (v(C) > 0.6) * i011
+ + (v(A) > 0.6) * (v(B) < 0.6) * (v(C) < 0.6) * i100 + (v(A) > 0.6) * (v(B) < 0.6) * (v(C) > 0.6) * i101
+ + (v(A) > 0.6) * (v(B) > 0.6) * (v(C) < 0.6) * i110 + (v(A) > 0.6) * (v(B) > 0.6) * (v(C) > 0.6) * i111)
.ends CMAJ_X1
