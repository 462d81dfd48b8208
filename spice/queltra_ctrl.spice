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
Xopenab openab opena VDD VSS sg13g2_inv_1
Xaddress A0 A1 A2 A3 WEN opena openab AR0 AR1 AR2 AR3 wenl ARB0 ARB1 ARB2 ARB3 wenlb VDD VSS
+ queltra_addrlatch

* data latches, opened ahead of writes only
Xopendb opendb WEN opena VDD VSS sg13g2_nand2b_2
Xopend opend opendb VDD VSS sg13g2_inv_2
Xdata D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 opend opendb
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 VDD VSS queltra_datalatch

* the data latches sit by the write drivers, so their clock pair runs 80 um, 0.2 fF/um
Xcopend opend VSS cparasitic C=16.0f
Xcopendb opendb VSS cparasitic C=16.0f

* run state
* The clock edge itself starts an access, two gates from RDEN, WREN and PREB. run holds the
* access once the clock falls. armed is set only while the clock is low and cleared as run rises,
* so a second start in the same high phase cannot happen.
Xready ready en armed rstb VDD VSS sg13g2_and3_1
Xreadyr readyr en armed wenl rstb VDD VSS sg13g2_and4_1
Xrun run rdfireb wrfireb runb VDD VSS sg13g2_nand3_1
Xrunb runb run rstb VDD VSS sg13g2_nand2_1
Xarmset armset gclk run VDD VSS sg13g2_nor2_1
Xarmed armed run armedb VDD VSS sg13g2_nor2_1
Xarmedb armedb armset armed VDD VSS sg13g2_nor2_1

* read enables
Xrdfire rdfireb CLK readyr VDD VSS sg13g2_nand2_2
Xrdhold rdholdb run wenl rstb VDD VSS sg13g2_nand3_1
Xrden RDEN rdfireb rdholdb VDD VSS sg13g2_nand2_1

* write enable
Xwrfire wrfireb CLK ready wenlb VDD VSS sg13g2_nand3_1
Xwrhold wrholdb run wenlb VDD VSS sg13g2_nand2_1
Xwren WREN wrfireb wrholdb VDD VSS sg13g2_nand2_2

* write pulse
* c1 trails WREN by a delay cell, so FB is down before the wordline rises. The timer runs from c1,
* and done ends the wordline pulse and holds until precharge returns, so c1 falls a delay cell
* after the wordline and WREN follows c1.
Xchainin chainin done WREN VDD VSS sg13g2_nor2b_1
Xc1 c1 chainin VDD VSS sg13g2_dlygate4sd3_1
Xtimer c1 PREB done VDD VSS queltra_writetimer
Xwpulse wpulseb done c1 VDD VSS sg13g2_nand2b_1
Xwlen WLEN rdfireb rdholdb wpulseb VDD VSS sg13g2_nand3_1

* end of access
* The amplifier has resolved once SAE has passed a delay cell, so a read ends there, with rstb
* taking RDEN and WLEN down directly. A write ends once c1 has fallen. The reset holds until run
* has fallen, or until precharge has returned.
Xsaed saed SAE VDD VSS sg13g2_dlygate4sd1_1
Xendw endw c1 done VDD VSS sg13g2_nor2b_1
Xrstb rstb saed run endw VDD VSS sg13g2_a21oi_1

* precharge
Xrdend rdend RDEN VDD VSS sg13g2_dlygate4sd1_1
Xwrend wrend WREN VDD VSS sg13g2_dlygate4sd2_1
Xpreor preor run rdend wrend VDD VSS sg13g2_or3_1
Xprecb precb CLK ready preor VDD VSS sg13g2_a21oi_1
Xpreb PREB precb VDD VSS sg13g2_inv_4

* output latch enable
* LATCH rises with RDEN, so Q follows the amplifier as soon as it resolves, and falls as
* precharge returns, well before SAE falls.
Xlatchb latchb RDEN rdend VDD VSS sg13g2_nor2_1
Xlatch LATCH latchb VDD VSS sg13g2_inv_4
.ends
