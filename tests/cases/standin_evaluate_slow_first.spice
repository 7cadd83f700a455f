* each high input sets the evaluate and precharge delays, 1 ns to the volt of threshold, and the
* slowest of several high inputs sets them, so that every input high ties with the slowest path.
* Evaluate delays shrink from A0 to A7 and from B1 to A1 with A2, and precharge delays grow.
.subckt ilka_dor8_ck_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
beva eva VGND V=max(max(max(max(max(max(max(0.17*v(A0), 0.16*v(A1)), 0.15*v(A2)), 0.14*v(A3)), 0.13*v(A4)), 0.12*v(A5)), 0.11*v(A6)), 0.10*v(A7))/v(VPWR)
bpre pre VGND V=max(max(max(max(max(max(max(0.08*v(A0), 0.09*v(A1)), 0.10*v(A2)), 0.11*v(A3)), 0.12*v(A4)), 0.13*v(A5)), 0.14*v(A6)), 0.15*v(A7))/v(VPWR)
bx X VGND V=(v(up) > v(eva) && v(down) < v(pre)) ? v(VPWR) : 0
.ends

.subckt ilka_dor8_dk_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
beva eva VGND V=max(max(max(max(max(max(max(0.19*v(A0), 0.18*v(A1)), 0.17*v(A2)), 0.16*v(A3)), 0.15*v(A4)), 0.14*v(A5)), 0.13*v(A6)), 0.12*v(A7))/v(VPWR)
bpre pre VGND V=max(max(max(max(max(max(max(0.09*v(A0), 0.10*v(A1)), 0.11*v(A2)), 0.12*v(A3)), 0.13*v(A4)), 0.14*v(A5)), 0.15*v(A6)), 0.16*v(A7))/v(VPWR)
bx X VGND V=(v(up) > v(eva) && v(down) < v(pre)) ? v(VPWR) : 0
.ends

.subckt ilka_dao21_dk_1 A1 A2 B1 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
beva eva VGND V=max(0.16*v(B1), 0.13*v(A1))/v(VPWR)
bpre pre VGND V=max(0.11*v(B1), 0.14*v(A1))/v(VPWR)
bx X VGND V=(v(up) > v(eva) && v(down) < v(pre)) ? v(VPWR) : 0
.ends

* up charges at 1 V/ns while CLK is above VDD/2 and down while it is below. down clamps at 10 V
* and clears up once past 5 V, so both start the evaluation from rest.
.subckt standin_timers CLK VGND VPWR up down
cup up VGND 1f
bup VGND up I=(v(CLK) > v(VPWR)/2 ? 1u : 0) - (v(down) > 5 ? v(up)/1k : 0)
cdown down VGND 1f
bdown VGND down I=(v(CLK) > v(VPWR)/2 ? -v(down)/1k : 1u) - (v(down) > 10 ? (v(down) - 10)/1k : 0)
.ends
