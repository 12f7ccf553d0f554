* ------------------------------------------------------------------
* zapsram8_columns.spice: sixteen column slices and the replica slice
* ------------------------------------------------------------------
* Written by scripts/gen_core.py; edit the script, not this file.

.subckt zapsram8_columns RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13
+ RBL14 RBL15 RBL_R WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14
+ WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13
+ WBLB14 WBLB15 WBL_R WBLB_R D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5
+ Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SAE WDE DETECT VDD VSS

xsense0 RBL0 SAE Q0 VDD VSS zapsram8_sense
xwrite0 D0 WDE WBL0 WBLB0 VDD VSS zapsram8_write_driver
xsense1 RBL1 SAE Q1 VDD VSS zapsram8_sense
xwrite1 D1 WDE WBL1 WBLB1 VDD VSS zapsram8_write_driver
xsense2 RBL2 SAE Q2 VDD VSS zapsram8_sense
xwrite2 D2 WDE WBL2 WBLB2 VDD VSS zapsram8_write_driver
xsense3 RBL3 SAE Q3 VDD VSS zapsram8_sense
xwrite3 D3 WDE WBL3 WBLB3 VDD VSS zapsram8_write_driver
xsense4 RBL4 SAE Q4 VDD VSS zapsram8_sense
xwrite4 D4 WDE WBL4 WBLB4 VDD VSS zapsram8_write_driver
xsense5 RBL5 SAE Q5 VDD VSS zapsram8_sense
xwrite5 D5 WDE WBL5 WBLB5 VDD VSS zapsram8_write_driver
xsense6 RBL6 SAE Q6 VDD VSS zapsram8_sense
xwrite6 D6 WDE WBL6 WBLB6 VDD VSS zapsram8_write_driver
xsense7 RBL7 SAE Q7 VDD VSS zapsram8_sense
xwrite7 D7 WDE WBL7 WBLB7 VDD VSS zapsram8_write_driver
xsense8 RBL8 SAE Q8 VDD VSS zapsram8_sense
xwrite8 D8 WDE WBL8 WBLB8 VDD VSS zapsram8_write_driver
xsense9 RBL9 SAE Q9 VDD VSS zapsram8_sense
xwrite9 D9 WDE WBL9 WBLB9 VDD VSS zapsram8_write_driver
xsense10 RBL10 SAE Q10 VDD VSS zapsram8_sense
xwrite10 D10 WDE WBL10 WBLB10 VDD VSS zapsram8_write_driver
xsense11 RBL11 SAE Q11 VDD VSS zapsram8_sense
xwrite11 D11 WDE WBL11 WBLB11 VDD VSS zapsram8_write_driver
xsense12 RBL12 SAE Q12 VDD VSS zapsram8_sense
xwrite12 D12 WDE WBL12 WBLB12 VDD VSS zapsram8_write_driver
xsense13 RBL13 SAE Q13 VDD VSS zapsram8_sense
xwrite13 D13 WDE WBL13 WBLB13 VDD VSS zapsram8_write_driver
xsense14 RBL14 SAE Q14 VDD VSS zapsram8_sense
xwrite14 D14 WDE WBL14 WBLB14 VDD VSS zapsram8_write_driver
xsense15 RBL15 SAE Q15 VDD VSS zapsram8_sense
xwrite15 D15 WDE WBL15 WBLB15 VDD VSS zapsram8_write_driver
xdetect RBL_R DETECT VDD VSS zapsram8_replica_sense
xwrite_r VSS WDE WBL_R WBLB_R VDD VSS zapsram8_write_driver
.ends zapsram8_columns
