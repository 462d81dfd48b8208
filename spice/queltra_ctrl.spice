.subckt queltra_ctrl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 SAE AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11
+ DR12 DR13 DR14 DR15 PREB WLEN RDEN WREN LATCH VDD VSS

* input latches
* The latches are transparent only while CLK is low and PREB is low, so they close at the rising
* edge and stay closed until a write that outlasts the high phase has ended.
Xopenb openb CLK PREB VDD VSS sg13g2_or2_1
Xopen open openb VDD VSS sg13g2_inv_4
Xwen wenl WEN open VDD VSS sg13g2_dlhq_1
Xwenb wenlb wenl VDD VSS sg13g2_inv_1
Xa0 AR0 A0 open VDD VSS sg13g2_dlhq_1
Xa1 AR1 A1 open VDD VSS sg13g2_dlhq_1
Xa2 AR2 A2 open VDD VSS sg13g2_dlhq_1
Xa3 AR3 A3 open VDD VSS sg13g2_dlhq_1
Xab0 ARB0 AR0 VDD VSS sg13g2_inv_1
Xab1 ARB1 AR1 VDD VSS sg13g2_inv_1
Xab2 ARB2 AR2 VDD VSS sg13g2_inv_1
Xab3 ARB3 AR3 VDD VSS sg13g2_inv_1
Xd0 DR0 D0 open VDD VSS sg13g2_dlhq_1
Xd1 DR1 D1 open VDD VSS sg13g2_dlhq_1
Xd2 DR2 D2 open VDD VSS sg13g2_dlhq_1
Xd3 DR3 D3 open VDD VSS sg13g2_dlhq_1
Xd4 DR4 D4 open VDD VSS sg13g2_dlhq_1
Xd5 DR5 D5 open VDD VSS sg13g2_dlhq_1
Xd6 DR6 D6 open VDD VSS sg13g2_dlhq_1
Xd7 DR7 D7 open VDD VSS sg13g2_dlhq_1
Xd8 DR8 D8 open VDD VSS sg13g2_dlhq_1
Xd9 DR9 D9 open VDD VSS sg13g2_dlhq_1
Xd10 DR10 D10 open VDD VSS sg13g2_dlhq_1
Xd11 DR11 D11 open VDD VSS sg13g2_dlhq_1
Xd12 DR12 D12 open VDD VSS sg13g2_dlhq_1
Xd13 DR13 D13 open VDD VSS sg13g2_dlhq_1
Xd14 DR14 D14 open VDD VSS sg13g2_dlhq_1
Xd15 DR15 D15 open VDD VSS sg13g2_dlhq_1

* start
* The clock itself, gated by the latched enable, starts the access, and the flip-flop holds it
* after the clock falls. This keeps the flip-flop's clock-to-output delay out of the wordline and
* precharge paths. armed drops at the end of the access and stays low for the rest of the high phase.
Xcenb cenb CEN VDD VSS sg13g2_inv_1
Xen en cenb open VDD VSS sg13g2_dlhq_1
Xarmed armed VDD CLK rstb VDD VSS sg13g2_dllrq_1
Xhold hold holdb CLK cenb rstb VDD VSS sg13g2_dfrbp_1
Xready ready en armed rstb VDD VSS sg13g2_and3_1
Xfireb fireb CLK ready VDD VSS sg13g2_nand2_1
Xrun run fireb holdb VDD VSS sg13g2_nand2_2

* end taps
Xtap1 tap1 run VDD VSS sg13g2_dlygate4sd3_1
Xtap2 tap2 tap1 VDD VSS sg13g2_dlygate4sd3_1

* write pulse chain
* The middle stage is gated by run, so the chain is clear well before the next edge.
Xchain3 chain3 tap2 VDD VSS sg13g2_dlygate4sd3_1
Xchain4 chain4 chain3 VDD VSS sg13g2_dlygate4sd3_1
Xchain5 chain5 chain4 VDD VSS sg13g2_dlygate4sd3_1
Xgate5 gate5 chain5 run VDD VSS sg13g2_and2_1
Xchain6 chain6 gate5 VDD VSS sg13g2_dlygate4sd3_1
Xchain7 chain7 chain6 VDD VSS sg13g2_dlygate4sd3_1
Xchain8 chain8 chain7 VDD VSS sg13g2_dlygate4sd3_1
Xchain9 chain9 chain8 VDD VSS sg13g2_dlygate4sd3_1

* end of access
* The reset clears itself: a read's once RDEN has fallen, a write's once PREB has fallen. It does
* not wait for SAE to fall.
Xwpre wpre wenlb PREB VDD VSS sg13g2_and2_1
Xrstb rstb SAE RDEN chain9 wpre VDD VSS sg13g2_a22oi_1

* wordline and read enables
* Each enable is two gates from CLK, with the output NAND driving the line directly.
Xwsel wsel wenl tap1 VDD VSS sg13g2_or2_1
Xreadyw readyw en armed wsel rstb VDD VSS sg13g2_and4_1
Xfirew firewb CLK readyw VDD VSS sg13g2_nand2_2
Xholdw holdwb hold wsel VDD VSS sg13g2_nand2_1
Xwlen WLEN firewb holdwb VDD VSS sg13g2_nand2_2
Xreadyr readyr en armed wenl rstb VDD VSS sg13g2_and4_1
Xfirer firerb CLK readyr VDD VSS sg13g2_nand2_2
Xholdr holdrb hold wenl VDD VSS sg13g2_nand2_1
Xrden RDEN firerb holdrb VDD VSS sg13g2_nand2_2

* precharge
Xpreor preor hold tap1 tap2 VDD VSS sg13g2_or3_1
Xprecb precb CLK ready preor VDD VSS sg13g2_a21oi_2
Xpreb PREB precb VDD VSS sg13g2_inv_8

* write enable
Xwrenb wrenb run tap1 wenlb VDD VSS sg13g2_o21ai_1
Xwren WREN wrenb VDD VSS sg13g2_inv_4

* output latch enable
* LATCH is a pulse cut by a delayed SAE, because the wordline falls only after the run state has
* been reset.
Xsaed saed SAE VDD VSS sg13g2_dlygate4sd2_1
Xsaedb saedb saed VDD VSS sg13g2_inv_1
Xlgate lgate RDEN saedb VDD VSS sg13g2_and2_1
Xlatchb latchb SAE lgate VDD VSS sg13g2_nand2_2
Xlatch LATCH latchb VDD VSS sg13g2_inv_8
.ends
