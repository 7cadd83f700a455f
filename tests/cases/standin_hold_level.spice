* in evaluation, X steps to xhigh VDD once the inputs pass a level of their own in each cell
.subckt ilka_dor8_ck_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
bx X VGND V=(v(CLK) > v(VPWR)/2 && v(A0) > ck_level*v(VPWR)) ? xhigh*v(VPWR) : 0
.ends

.subckt ilka_dor8_dk_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
bx X VGND V=(v(CLK) > v(VPWR)/2 && v(A7) > dk_level*v(VPWR)) ? xhigh*v(VPWR) : 0
.ends

* the AO21 also rises with A1 high once A2 passes a1_level, and with A2 high once A1 passes a2_level
.subckt ilka_dao21_dk_1 A1 A2 B1 CLK VGND VNB VPB VPWR X
bx X VGND V=(v(CLK) > v(VPWR)/2 && (v(B1) > ao_level*v(VPWR)
+ || (v(A1) > 0.9*v(VPWR) && v(A2) > a1_level*v(VPWR))
+ || (v(A2) > 0.9*v(VPWR) && v(A1) > a2_level*v(VPWR)))) ? xhigh*v(VPWR) : 0
.ends
