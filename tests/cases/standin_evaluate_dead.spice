* as standin_evaluate_slow_last, except that the first path of each cell has the evaluate
* threshold {pfirst} and the last path {plast}; a threshold of 10 V is never reached in the
* 3 ns evaluation, so that path's X stays low
.subckt ilka_dor8_ck_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
beva eva VGND V=max(max(max(max(max(max(max({pfirst}*v(A0), 0.11*v(A1)), 0.12*v(A2)), 0.13*v(A3)), 0.14*v(A4)), 0.15*v(A5)), 0.16*v(A6)), {plast}*v(A7))/v(VPWR)
bpre pre VGND V=max(max(max(max(max(max(max(0.15*v(A0), 0.14*v(A1)), 0.13*v(A2)), 0.12*v(A3)), 0.11*v(A4)), 0.10*v(A5)), 0.09*v(A6)), 0.08*v(A7))/v(VPWR)
bx X VGND V=(v(up) > v(eva) && v(down) < v(pre)) ? v(VPWR) : 0
.ends

.subckt ilka_dor8_dk_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
beva eva VGND V=max(max(max(max(max(max(max({pfirst}*v(A0), 0.13*v(A1)), 0.14*v(A2)), 0.15*v(A3)), 0.16*v(A4)), 0.17*v(A5)), 0.18*v(A6)), {plast}*v(A7))/v(VPWR)
bpre pre VGND V=max(max(max(max(max(max(max(0.16*v(A0), 0.15*v(A1)), 0.14*v(A2)), 0.13*v(A3)), 0.12*v(A4)), 0.11*v(A5)), 0.10*v(A6)), 0.09*v(A7))/v(VPWR)
bx X VGND V=(v(up) > v(eva) && v(down) < v(pre)) ? v(VPWR) : 0
.ends

.subckt ilka_dao21_dk_1 A1 A2 B1 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
beva eva VGND V=max({pfirst}*v(B1), {plast}*v(A1))/v(VPWR)
bpre pre VGND V=max(0.14*v(B1), 0.11*v(A1))/v(VPWR)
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
