.subckt queltra_ctrl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 SAE AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11
+ DR12 DR13 DR14 DR15 PREB WLEN RDEN WREN LATCH VDD VSS

* chip enable and gated clock
* en is the only latch opened in every low phase. gclk cannot glitch, because en is closed
* while CLK is high.
Xen enl en CEN CLK VDD VDD VSS sg13g2_dllr_1
Xgclk gclk CLK en VDD VSS sg13g2_and2_1

* address and mode latches
* They open only in a low phase ahead of an enabled edge and stay closed while an access runs, so
* idle cycles move nothing.
Xopena opena CLK PREB CEN VDD VSS sg13g2_nor3_1
Xwen wenl WEN opena VDD VSS sg13g2_dlhq_1
Xwenb wenlb wenl VDD VSS sg13g2_inv_1
Xa0 AR0 A0 opena VDD VSS sg13g2_dlhq_1
Xa1 AR1 A1 opena VDD VSS sg13g2_dlhq_1
Xa2 AR2 A2 opena VDD VSS sg13g2_dlhq_1
Xa3 AR3 A3 opena VDD VSS sg13g2_dlhq_1
Xab0 ARB0 AR0 VDD VSS sg13g2_inv_1
Xab1 ARB1 AR1 VDD VSS sg13g2_inv_1
Xab2 ARB2 AR2 VDD VSS sg13g2_inv_1
Xab3 ARB3 AR3 VDD VSS sg13g2_inv_1

* data latches, opened ahead of writes only
Xopend opend WEN opena VDD VSS sg13g2_nor2b_2
Xd0 DR0 D0 opend VDD VSS sg13g2_dlhq_1
Xd1 DR1 D1 opend VDD VSS sg13g2_dlhq_1
Xd2 DR2 D2 opend VDD VSS sg13g2_dlhq_1
Xd3 DR3 D3 opend VDD VSS sg13g2_dlhq_1
Xd4 DR4 D4 opend VDD VSS sg13g2_dlhq_1
Xd5 DR5 D5 opend VDD VSS sg13g2_dlhq_1
Xd6 DR6 D6 opend VDD VSS sg13g2_dlhq_1
Xd7 DR7 D7 opend VDD VSS sg13g2_dlhq_1
Xd8 DR8 D8 opend VDD VSS sg13g2_dlhq_1
Xd9 DR9 D9 opend VDD VSS sg13g2_dlhq_1
Xd10 DR10 D10 opend VDD VSS sg13g2_dlhq_1
Xd11 DR11 D11 opend VDD VSS sg13g2_dlhq_1
Xd12 DR12 D12 opend VDD VSS sg13g2_dlhq_1
Xd13 DR13 D13 opend VDD VSS sg13g2_dlhq_1
Xd14 DR14 D14 opend VDD VSS sg13g2_dlhq_1
Xd15 DR15 D15 opend VDD VSS sg13g2_dlhq_1

* run state
* The clock edge itself starts an access, two gates from RDEN, WREN and PREB. hold keeps the
* access going once the clock falls, and armed stops a second start in the same high phase.
Xarmed armed VDD gclk rstb VDD VSS sg13g2_dllrq_1
Xhold hold gclk VDD rstb VDD VSS sg13g2_dfrbpq_1
Xready ready en armed rstb VDD VSS sg13g2_and3_1
Xreadyr readyr en armed wenl rstb VDD VSS sg13g2_and4_1

* read enables
Xrdfire rdfireb CLK readyr VDD VSS sg13g2_nand2_2
Xrdhold rdholdb hold wenl VDD VSS sg13g2_nand2_1
Xrden RDEN rdfireb rdholdb VDD VSS sg13g2_nand2_1

* write enable
Xwrfire wrfireb CLK ready wenlb VDD VSS sg13g2_nand3_1
Xwrhold wrholdb hold wenlb VDD VSS sg13g2_nand2_1
Xwren WREN wrfireb wrholdb VDD VSS sg13g2_nand2_2

* write pulse
* The chain is run twice, once rising and once falling, so five cells time the pulse. half is set
* when the rising edge reaches the end, and takes the chain's input low again. WLEN is c1 or c4,
* eight cell delays, and WREN falls a further cell delay later when c5 has fallen.
Xchainin chainin half WREN VDD VSS sg13g2_nor2b_1
Xc1 c1 chainin VDD VSS sg13g2_dlygate4sd3_1
Xc2 c2 c1 VDD VSS sg13g2_dlygate4sd3_1
Xc3 c3 c2 VDD VSS sg13g2_dlygate4sd3_1
Xc4 c4 c3 VDD VSS sg13g2_dlygate4sd3_1
Xc5 c5 c4 VDD VSS sg13g2_dlygate4sd3_1
Xhalf half VDD c5 PREB VDD VSS sg13g2_dlhrq_1
Xwpulse wpulseb c1 c4 VDD VSS sg13g2_nor2_1
Xwlen WLEN rdfireb rdholdb wpulseb VDD VSS sg13g2_nand3_1

* end of access
* A read ends once LATCH has fallen, so the wordlines are still up while the decision is
* captured. A write ends once c5 has fallen. The reset holds until RDEN has fallen, or until
* precharge has returned.
Xendr endr LATCH saedb VDD VSS sg13g2_nor2_1
Xendw endw c5 half VDD VSS sg13g2_nor2b_1
Xrstb rstb endr RDEN endw VDD VSS sg13g2_a21oi_1

* precharge
Xrdend rdend RDEN VDD VSS sg13g2_dlygate4sd1_1
Xwrend wrend WREN VDD VSS sg13g2_dlygate4sd2_1
Xpreor preor hold rdend wrend VDD VSS sg13g2_or3_1
Xprecb precb CLK ready preor VDD VSS sg13g2_a21oi_1
Xpreb PREB precb VDD VSS sg13g2_inv_4

* output latch enable
Xsaed saed SAE VDD VSS sg13g2_dlygate4sd2_1
Xsaedb saedb saed VDD VSS sg13g2_inv_1
Xlgate lgate RDEN saedb VDD VSS sg13g2_and2_1
Xlatchb latchb SAE lgate VDD VSS sg13g2_nand2_1
Xlatch LATCH latchb VDD VSS sg13g2_inv_4
.ends
