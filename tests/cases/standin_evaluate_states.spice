* single paths as in standin_evaluate_slow_last. With every input high, X rises 300 ps after CLK
* and falls {pall} ns after it, 10 ps later for each further cell. Once the inputs start to fall in
* precharge, seen latches and X falls {plate} ns after CLK, with the same steps.
.subckt ilka_dor8_ck_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
xseen A0 CLK VGND VPWR seen standin_seen
ball all VGND V=(v(A0) > v(VPWR)/2 && v(A1) > v(VPWR)/2 && v(A2) > v(VPWR)/2 && v(A3) > v(VPWR)/2 && v(A4) > v(VPWR)/2 && v(A5) > v(VPWR)/2 && v(A6) > v(VPWR)/2 && v(A7) > v(VPWR)/2) ? 1 : 0
beva eva VGND V=v(all) > 0.5 ? 0.3 : max(max(max(max(max(max(max(0.10*v(A0), 0.11*v(A1)), 0.12*v(A2)), 0.13*v(A3)), 0.14*v(A4)), 0.15*v(A5)), 0.16*v(A6)), 0.17*v(A7))/v(VPWR)
bpre pre VGND V=v(seen) > 0.5 ? {plate} : v(all) > 0.5 ? {pall} : max(max(max(max(max(max(max(0.15*v(A0), 0.14*v(A1)), 0.13*v(A2)), 0.12*v(A3)), 0.11*v(A4)), 0.10*v(A5)), 0.09*v(A6)), 0.08*v(A7))/v(VPWR)
bx X VGND V=(v(up) > v(eva) && v(down) < v(pre)) ? v(VPWR) : 0
.ends

.subckt ilka_dor8_dk_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
xseen A0 CLK VGND VPWR seen standin_seen
ball all VGND V=(v(A0) > v(VPWR)/2 && v(A1) > v(VPWR)/2 && v(A2) > v(VPWR)/2 && v(A3) > v(VPWR)/2 && v(A4) > v(VPWR)/2 && v(A5) > v(VPWR)/2 && v(A6) > v(VPWR)/2 && v(A7) > v(VPWR)/2) ? 1 : 0
beva eva VGND V=v(all) > 0.5 ? 0.3 : max(max(max(max(max(max(max(0.12*v(A0), 0.13*v(A1)), 0.14*v(A2)), 0.15*v(A3)), 0.16*v(A4)), 0.17*v(A5)), 0.18*v(A6)), 0.19*v(A7))/v(VPWR)
bpre pre VGND V=v(seen) > 0.5 ? {plate} + 0.01 : v(all) > 0.5 ? {pall} + 0.01 : max(max(max(max(max(max(max(0.16*v(A0), 0.15*v(A1)), 0.14*v(A2)), 0.13*v(A3)), 0.12*v(A4)), 0.11*v(A5)), 0.10*v(A6)), 0.09*v(A7))/v(VPWR)
bx X VGND V=(v(up) > v(eva) && v(down) < v(pre)) ? v(VPWR) : 0
.ends

.subckt ilka_dao21_dk_1 A1 A2 B1 CLK VGND VNB VPB VPWR X
xtimers CLK VGND VPWR up down standin_timers
xseen A1 CLK VGND VPWR seen standin_seen
ball all VGND V=(v(A1) > v(VPWR)/2 && v(A2) > v(VPWR)/2 && v(B1) > v(VPWR)/2) ? 1 : 0
beva eva VGND V=v(all) > 0.5 ? 0.3 : max(0.13*v(B1), 0.16*v(A1))/v(VPWR)
bpre pre VGND V=v(seen) > 0.5 ? {plate} + 0.02 : v(all) > 0.5 ? {pall} + 0.02 : max(0.14*v(B1), 0.11*v(A1))/v(VPWR)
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

* seen rises to 1 V within 10 ps of the input passing between 0.2 and 0.8 VDD while CLK is low,
* and clears while CLK is high
.subckt standin_seen A CLK VGND VPWR seen
cseen seen VGND 1f
bseen VGND seen I=(v(CLK) < v(VPWR)/2 && v(A) > 0.2*v(VPWR) && v(A) < 0.8*v(VPWR) ? 100u : 0) - (v(seen) > 1 ? (v(seen) - 1)/1k : 0) - (v(CLK) > v(VPWR)/2 ? v(seen)/1k : 0)
.ends
