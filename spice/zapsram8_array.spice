* ------------------------------------------------------------------
* zapsram8_array.spice: 16 x 16 bitcells, replica row and column, precharge row
* ------------------------------------------------------------------
* Written by scripts/gen_core.py; edit the script, not this file.

.subckt zapsram8_array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1
+ WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0
+ RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RWL_R WBL_R
+ WBLB_R RBL_R PRE_N PARK VDD VDD_PRE VSS

* precharge row, the replica column's last
xpre0 PRE_N PARK RBL0 VDD_PRE VSS zapsram8_precharge
xpre1 PRE_N PARK RBL1 VDD_PRE VSS zapsram8_precharge
xpre2 PRE_N PARK RBL2 VDD_PRE VSS zapsram8_precharge
xpre3 PRE_N PARK RBL3 VDD_PRE VSS zapsram8_precharge
xpre4 PRE_N PARK RBL4 VDD_PRE VSS zapsram8_precharge
xpre5 PRE_N PARK RBL5 VDD_PRE VSS zapsram8_precharge
xpre6 PRE_N PARK RBL6 VDD_PRE VSS zapsram8_precharge
xpre7 PRE_N PARK RBL7 VDD_PRE VSS zapsram8_precharge
xpre8 PRE_N PARK RBL8 VDD_PRE VSS zapsram8_precharge
xpre9 PRE_N PARK RBL9 VDD_PRE VSS zapsram8_precharge
xpre10 PRE_N PARK RBL10 VDD_PRE VSS zapsram8_precharge
xpre11 PRE_N PARK RBL11 VDD_PRE VSS zapsram8_precharge
xpre12 PRE_N PARK RBL12 VDD_PRE VSS zapsram8_precharge
xpre13 PRE_N PARK RBL13 VDD_PRE VSS zapsram8_precharge
xpre14 PRE_N PARK RBL14 VDD_PRE VSS zapsram8_precharge
xpre15 PRE_N PARK RBL15 VDD_PRE VSS zapsram8_precharge
xpre_r PRE_N PARK RBL_R VDD_PRE VSS zapsram8_precharge

* bitcells, row 0 nearest the wordline drivers and row 15 farthest from the sense stages
xr0c0 WWL0 RWL0 WBL0 WBLB0 RBL0 q0_0 qb0_0 VDD VSS zapsram8_bitcell
xr0c1 WWL0 RWL0 WBL1 WBLB1 RBL1 q0_1 qb0_1 VDD VSS zapsram8_bitcell
xr0c2 WWL0 RWL0 WBL2 WBLB2 RBL2 q0_2 qb0_2 VDD VSS zapsram8_bitcell
xr0c3 WWL0 RWL0 WBL3 WBLB3 RBL3 q0_3 qb0_3 VDD VSS zapsram8_bitcell
xr0c4 WWL0 RWL0 WBL4 WBLB4 RBL4 q0_4 qb0_4 VDD VSS zapsram8_bitcell
xr0c5 WWL0 RWL0 WBL5 WBLB5 RBL5 q0_5 qb0_5 VDD VSS zapsram8_bitcell
xr0c6 WWL0 RWL0 WBL6 WBLB6 RBL6 q0_6 qb0_6 VDD VSS zapsram8_bitcell
xr0c7 WWL0 RWL0 WBL7 WBLB7 RBL7 q0_7 qb0_7 VDD VSS zapsram8_bitcell
xr0c8 WWL0 RWL0 WBL8 WBLB8 RBL8 q0_8 qb0_8 VDD VSS zapsram8_bitcell
xr0c9 WWL0 RWL0 WBL9 WBLB9 RBL9 q0_9 qb0_9 VDD VSS zapsram8_bitcell
xr0c10 WWL0 RWL0 WBL10 WBLB10 RBL10 q0_10 qb0_10 VDD VSS zapsram8_bitcell
xr0c11 WWL0 RWL0 WBL11 WBLB11 RBL11 q0_11 qb0_11 VDD VSS zapsram8_bitcell
xr0c12 WWL0 RWL0 WBL12 WBLB12 RBL12 q0_12 qb0_12 VDD VSS zapsram8_bitcell
xr0c13 WWL0 RWL0 WBL13 WBLB13 RBL13 q0_13 qb0_13 VDD VSS zapsram8_bitcell
xr0c14 WWL0 RWL0 WBL14 WBLB14 RBL14 q0_14 qb0_14 VDD VSS zapsram8_bitcell
xr0c15 WWL0 RWL0 WBL15 WBLB15 RBL15 q0_15 qb0_15 VDD VSS zapsram8_bitcell
xr1c0 WWL1 RWL1 WBL0 WBLB0 RBL0 q1_0 qb1_0 VDD VSS zapsram8_bitcell
xr1c1 WWL1 RWL1 WBL1 WBLB1 RBL1 q1_1 qb1_1 VDD VSS zapsram8_bitcell
xr1c2 WWL1 RWL1 WBL2 WBLB2 RBL2 q1_2 qb1_2 VDD VSS zapsram8_bitcell
xr1c3 WWL1 RWL1 WBL3 WBLB3 RBL3 q1_3 qb1_3 VDD VSS zapsram8_bitcell
xr1c4 WWL1 RWL1 WBL4 WBLB4 RBL4 q1_4 qb1_4 VDD VSS zapsram8_bitcell
xr1c5 WWL1 RWL1 WBL5 WBLB5 RBL5 q1_5 qb1_5 VDD VSS zapsram8_bitcell
xr1c6 WWL1 RWL1 WBL6 WBLB6 RBL6 q1_6 qb1_6 VDD VSS zapsram8_bitcell
xr1c7 WWL1 RWL1 WBL7 WBLB7 RBL7 q1_7 qb1_7 VDD VSS zapsram8_bitcell
xr1c8 WWL1 RWL1 WBL8 WBLB8 RBL8 q1_8 qb1_8 VDD VSS zapsram8_bitcell
xr1c9 WWL1 RWL1 WBL9 WBLB9 RBL9 q1_9 qb1_9 VDD VSS zapsram8_bitcell
xr1c10 WWL1 RWL1 WBL10 WBLB10 RBL10 q1_10 qb1_10 VDD VSS zapsram8_bitcell
xr1c11 WWL1 RWL1 WBL11 WBLB11 RBL11 q1_11 qb1_11 VDD VSS zapsram8_bitcell
xr1c12 WWL1 RWL1 WBL12 WBLB12 RBL12 q1_12 qb1_12 VDD VSS zapsram8_bitcell
xr1c13 WWL1 RWL1 WBL13 WBLB13 RBL13 q1_13 qb1_13 VDD VSS zapsram8_bitcell
xr1c14 WWL1 RWL1 WBL14 WBLB14 RBL14 q1_14 qb1_14 VDD VSS zapsram8_bitcell
xr1c15 WWL1 RWL1 WBL15 WBLB15 RBL15 q1_15 qb1_15 VDD VSS zapsram8_bitcell
xr2c0 WWL2 RWL2 WBL0 WBLB0 RBL0 q2_0 qb2_0 VDD VSS zapsram8_bitcell
xr2c1 WWL2 RWL2 WBL1 WBLB1 RBL1 q2_1 qb2_1 VDD VSS zapsram8_bitcell
xr2c2 WWL2 RWL2 WBL2 WBLB2 RBL2 q2_2 qb2_2 VDD VSS zapsram8_bitcell
xr2c3 WWL2 RWL2 WBL3 WBLB3 RBL3 q2_3 qb2_3 VDD VSS zapsram8_bitcell
xr2c4 WWL2 RWL2 WBL4 WBLB4 RBL4 q2_4 qb2_4 VDD VSS zapsram8_bitcell
xr2c5 WWL2 RWL2 WBL5 WBLB5 RBL5 q2_5 qb2_5 VDD VSS zapsram8_bitcell
xr2c6 WWL2 RWL2 WBL6 WBLB6 RBL6 q2_6 qb2_6 VDD VSS zapsram8_bitcell
xr2c7 WWL2 RWL2 WBL7 WBLB7 RBL7 q2_7 qb2_7 VDD VSS zapsram8_bitcell
xr2c8 WWL2 RWL2 WBL8 WBLB8 RBL8 q2_8 qb2_8 VDD VSS zapsram8_bitcell
xr2c9 WWL2 RWL2 WBL9 WBLB9 RBL9 q2_9 qb2_9 VDD VSS zapsram8_bitcell
xr2c10 WWL2 RWL2 WBL10 WBLB10 RBL10 q2_10 qb2_10 VDD VSS zapsram8_bitcell
xr2c11 WWL2 RWL2 WBL11 WBLB11 RBL11 q2_11 qb2_11 VDD VSS zapsram8_bitcell
xr2c12 WWL2 RWL2 WBL12 WBLB12 RBL12 q2_12 qb2_12 VDD VSS zapsram8_bitcell
xr2c13 WWL2 RWL2 WBL13 WBLB13 RBL13 q2_13 qb2_13 VDD VSS zapsram8_bitcell
xr2c14 WWL2 RWL2 WBL14 WBLB14 RBL14 q2_14 qb2_14 VDD VSS zapsram8_bitcell
xr2c15 WWL2 RWL2 WBL15 WBLB15 RBL15 q2_15 qb2_15 VDD VSS zapsram8_bitcell
xr3c0 WWL3 RWL3 WBL0 WBLB0 RBL0 q3_0 qb3_0 VDD VSS zapsram8_bitcell
xr3c1 WWL3 RWL3 WBL1 WBLB1 RBL1 q3_1 qb3_1 VDD VSS zapsram8_bitcell
xr3c2 WWL3 RWL3 WBL2 WBLB2 RBL2 q3_2 qb3_2 VDD VSS zapsram8_bitcell
xr3c3 WWL3 RWL3 WBL3 WBLB3 RBL3 q3_3 qb3_3 VDD VSS zapsram8_bitcell
xr3c4 WWL3 RWL3 WBL4 WBLB4 RBL4 q3_4 qb3_4 VDD VSS zapsram8_bitcell
xr3c5 WWL3 RWL3 WBL5 WBLB5 RBL5 q3_5 qb3_5 VDD VSS zapsram8_bitcell
xr3c6 WWL3 RWL3 WBL6 WBLB6 RBL6 q3_6 qb3_6 VDD VSS zapsram8_bitcell
xr3c7 WWL3 RWL3 WBL7 WBLB7 RBL7 q3_7 qb3_7 VDD VSS zapsram8_bitcell
xr3c8 WWL3 RWL3 WBL8 WBLB8 RBL8 q3_8 qb3_8 VDD VSS zapsram8_bitcell
xr3c9 WWL3 RWL3 WBL9 WBLB9 RBL9 q3_9 qb3_9 VDD VSS zapsram8_bitcell
xr3c10 WWL3 RWL3 WBL10 WBLB10 RBL10 q3_10 qb3_10 VDD VSS zapsram8_bitcell
xr3c11 WWL3 RWL3 WBL11 WBLB11 RBL11 q3_11 qb3_11 VDD VSS zapsram8_bitcell
xr3c12 WWL3 RWL3 WBL12 WBLB12 RBL12 q3_12 qb3_12 VDD VSS zapsram8_bitcell
xr3c13 WWL3 RWL3 WBL13 WBLB13 RBL13 q3_13 qb3_13 VDD VSS zapsram8_bitcell
xr3c14 WWL3 RWL3 WBL14 WBLB14 RBL14 q3_14 qb3_14 VDD VSS zapsram8_bitcell
xr3c15 WWL3 RWL3 WBL15 WBLB15 RBL15 q3_15 qb3_15 VDD VSS zapsram8_bitcell
xr4c0 WWL4 RWL4 WBL0 WBLB0 RBL0 q4_0 qb4_0 VDD VSS zapsram8_bitcell
xr4c1 WWL4 RWL4 WBL1 WBLB1 RBL1 q4_1 qb4_1 VDD VSS zapsram8_bitcell
xr4c2 WWL4 RWL4 WBL2 WBLB2 RBL2 q4_2 qb4_2 VDD VSS zapsram8_bitcell
xr4c3 WWL4 RWL4 WBL3 WBLB3 RBL3 q4_3 qb4_3 VDD VSS zapsram8_bitcell
xr4c4 WWL4 RWL4 WBL4 WBLB4 RBL4 q4_4 qb4_4 VDD VSS zapsram8_bitcell
xr4c5 WWL4 RWL4 WBL5 WBLB5 RBL5 q4_5 qb4_5 VDD VSS zapsram8_bitcell
xr4c6 WWL4 RWL4 WBL6 WBLB6 RBL6 q4_6 qb4_6 VDD VSS zapsram8_bitcell
xr4c7 WWL4 RWL4 WBL7 WBLB7 RBL7 q4_7 qb4_7 VDD VSS zapsram8_bitcell
xr4c8 WWL4 RWL4 WBL8 WBLB8 RBL8 q4_8 qb4_8 VDD VSS zapsram8_bitcell
xr4c9 WWL4 RWL4 WBL9 WBLB9 RBL9 q4_9 qb4_9 VDD VSS zapsram8_bitcell
xr4c10 WWL4 RWL4 WBL10 WBLB10 RBL10 q4_10 qb4_10 VDD VSS zapsram8_bitcell
xr4c11 WWL4 RWL4 WBL11 WBLB11 RBL11 q4_11 qb4_11 VDD VSS zapsram8_bitcell
xr4c12 WWL4 RWL4 WBL12 WBLB12 RBL12 q4_12 qb4_12 VDD VSS zapsram8_bitcell
xr4c13 WWL4 RWL4 WBL13 WBLB13 RBL13 q4_13 qb4_13 VDD VSS zapsram8_bitcell
xr4c14 WWL4 RWL4 WBL14 WBLB14 RBL14 q4_14 qb4_14 VDD VSS zapsram8_bitcell
xr4c15 WWL4 RWL4 WBL15 WBLB15 RBL15 q4_15 qb4_15 VDD VSS zapsram8_bitcell
xr5c0 WWL5 RWL5 WBL0 WBLB0 RBL0 q5_0 qb5_0 VDD VSS zapsram8_bitcell
xr5c1 WWL5 RWL5 WBL1 WBLB1 RBL1 q5_1 qb5_1 VDD VSS zapsram8_bitcell
xr5c2 WWL5 RWL5 WBL2 WBLB2 RBL2 q5_2 qb5_2 VDD VSS zapsram8_bitcell
xr5c3 WWL5 RWL5 WBL3 WBLB3 RBL3 q5_3 qb5_3 VDD VSS zapsram8_bitcell
xr5c4 WWL5 RWL5 WBL4 WBLB4 RBL4 q5_4 qb5_4 VDD VSS zapsram8_bitcell
xr5c5 WWL5 RWL5 WBL5 WBLB5 RBL5 q5_5 qb5_5 VDD VSS zapsram8_bitcell
xr5c6 WWL5 RWL5 WBL6 WBLB6 RBL6 q5_6 qb5_6 VDD VSS zapsram8_bitcell
xr5c7 WWL5 RWL5 WBL7 WBLB7 RBL7 q5_7 qb5_7 VDD VSS zapsram8_bitcell
xr5c8 WWL5 RWL5 WBL8 WBLB8 RBL8 q5_8 qb5_8 VDD VSS zapsram8_bitcell
xr5c9 WWL5 RWL5 WBL9 WBLB9 RBL9 q5_9 qb5_9 VDD VSS zapsram8_bitcell
xr5c10 WWL5 RWL5 WBL10 WBLB10 RBL10 q5_10 qb5_10 VDD VSS zapsram8_bitcell
xr5c11 WWL5 RWL5 WBL11 WBLB11 RBL11 q5_11 qb5_11 VDD VSS zapsram8_bitcell
xr5c12 WWL5 RWL5 WBL12 WBLB12 RBL12 q5_12 qb5_12 VDD VSS zapsram8_bitcell
xr5c13 WWL5 RWL5 WBL13 WBLB13 RBL13 q5_13 qb5_13 VDD VSS zapsram8_bitcell
xr5c14 WWL5 RWL5 WBL14 WBLB14 RBL14 q5_14 qb5_14 VDD VSS zapsram8_bitcell
xr5c15 WWL5 RWL5 WBL15 WBLB15 RBL15 q5_15 qb5_15 VDD VSS zapsram8_bitcell
xr6c0 WWL6 RWL6 WBL0 WBLB0 RBL0 q6_0 qb6_0 VDD VSS zapsram8_bitcell
xr6c1 WWL6 RWL6 WBL1 WBLB1 RBL1 q6_1 qb6_1 VDD VSS zapsram8_bitcell
xr6c2 WWL6 RWL6 WBL2 WBLB2 RBL2 q6_2 qb6_2 VDD VSS zapsram8_bitcell
xr6c3 WWL6 RWL6 WBL3 WBLB3 RBL3 q6_3 qb6_3 VDD VSS zapsram8_bitcell
xr6c4 WWL6 RWL6 WBL4 WBLB4 RBL4 q6_4 qb6_4 VDD VSS zapsram8_bitcell
xr6c5 WWL6 RWL6 WBL5 WBLB5 RBL5 q6_5 qb6_5 VDD VSS zapsram8_bitcell
xr6c6 WWL6 RWL6 WBL6 WBLB6 RBL6 q6_6 qb6_6 VDD VSS zapsram8_bitcell
xr6c7 WWL6 RWL6 WBL7 WBLB7 RBL7 q6_7 qb6_7 VDD VSS zapsram8_bitcell
xr6c8 WWL6 RWL6 WBL8 WBLB8 RBL8 q6_8 qb6_8 VDD VSS zapsram8_bitcell
xr6c9 WWL6 RWL6 WBL9 WBLB9 RBL9 q6_9 qb6_9 VDD VSS zapsram8_bitcell
xr6c10 WWL6 RWL6 WBL10 WBLB10 RBL10 q6_10 qb6_10 VDD VSS zapsram8_bitcell
xr6c11 WWL6 RWL6 WBL11 WBLB11 RBL11 q6_11 qb6_11 VDD VSS zapsram8_bitcell
xr6c12 WWL6 RWL6 WBL12 WBLB12 RBL12 q6_12 qb6_12 VDD VSS zapsram8_bitcell
xr6c13 WWL6 RWL6 WBL13 WBLB13 RBL13 q6_13 qb6_13 VDD VSS zapsram8_bitcell
xr6c14 WWL6 RWL6 WBL14 WBLB14 RBL14 q6_14 qb6_14 VDD VSS zapsram8_bitcell
xr6c15 WWL6 RWL6 WBL15 WBLB15 RBL15 q6_15 qb6_15 VDD VSS zapsram8_bitcell
xr7c0 WWL7 RWL7 WBL0 WBLB0 RBL0 q7_0 qb7_0 VDD VSS zapsram8_bitcell
xr7c1 WWL7 RWL7 WBL1 WBLB1 RBL1 q7_1 qb7_1 VDD VSS zapsram8_bitcell
xr7c2 WWL7 RWL7 WBL2 WBLB2 RBL2 q7_2 qb7_2 VDD VSS zapsram8_bitcell
xr7c3 WWL7 RWL7 WBL3 WBLB3 RBL3 q7_3 qb7_3 VDD VSS zapsram8_bitcell
xr7c4 WWL7 RWL7 WBL4 WBLB4 RBL4 q7_4 qb7_4 VDD VSS zapsram8_bitcell
xr7c5 WWL7 RWL7 WBL5 WBLB5 RBL5 q7_5 qb7_5 VDD VSS zapsram8_bitcell
xr7c6 WWL7 RWL7 WBL6 WBLB6 RBL6 q7_6 qb7_6 VDD VSS zapsram8_bitcell
xr7c7 WWL7 RWL7 WBL7 WBLB7 RBL7 q7_7 qb7_7 VDD VSS zapsram8_bitcell
xr7c8 WWL7 RWL7 WBL8 WBLB8 RBL8 q7_8 qb7_8 VDD VSS zapsram8_bitcell
xr7c9 WWL7 RWL7 WBL9 WBLB9 RBL9 q7_9 qb7_9 VDD VSS zapsram8_bitcell
xr7c10 WWL7 RWL7 WBL10 WBLB10 RBL10 q7_10 qb7_10 VDD VSS zapsram8_bitcell
xr7c11 WWL7 RWL7 WBL11 WBLB11 RBL11 q7_11 qb7_11 VDD VSS zapsram8_bitcell
xr7c12 WWL7 RWL7 WBL12 WBLB12 RBL12 q7_12 qb7_12 VDD VSS zapsram8_bitcell
xr7c13 WWL7 RWL7 WBL13 WBLB13 RBL13 q7_13 qb7_13 VDD VSS zapsram8_bitcell
xr7c14 WWL7 RWL7 WBL14 WBLB14 RBL14 q7_14 qb7_14 VDD VSS zapsram8_bitcell
xr7c15 WWL7 RWL7 WBL15 WBLB15 RBL15 q7_15 qb7_15 VDD VSS zapsram8_bitcell
xr8c0 WWL8 RWL8 WBL0 WBLB0 RBL0 q8_0 qb8_0 VDD VSS zapsram8_bitcell
xr8c1 WWL8 RWL8 WBL1 WBLB1 RBL1 q8_1 qb8_1 VDD VSS zapsram8_bitcell
xr8c2 WWL8 RWL8 WBL2 WBLB2 RBL2 q8_2 qb8_2 VDD VSS zapsram8_bitcell
xr8c3 WWL8 RWL8 WBL3 WBLB3 RBL3 q8_3 qb8_3 VDD VSS zapsram8_bitcell
xr8c4 WWL8 RWL8 WBL4 WBLB4 RBL4 q8_4 qb8_4 VDD VSS zapsram8_bitcell
xr8c5 WWL8 RWL8 WBL5 WBLB5 RBL5 q8_5 qb8_5 VDD VSS zapsram8_bitcell
xr8c6 WWL8 RWL8 WBL6 WBLB6 RBL6 q8_6 qb8_6 VDD VSS zapsram8_bitcell
xr8c7 WWL8 RWL8 WBL7 WBLB7 RBL7 q8_7 qb8_7 VDD VSS zapsram8_bitcell
xr8c8 WWL8 RWL8 WBL8 WBLB8 RBL8 q8_8 qb8_8 VDD VSS zapsram8_bitcell
xr8c9 WWL8 RWL8 WBL9 WBLB9 RBL9 q8_9 qb8_9 VDD VSS zapsram8_bitcell
xr8c10 WWL8 RWL8 WBL10 WBLB10 RBL10 q8_10 qb8_10 VDD VSS zapsram8_bitcell
xr8c11 WWL8 RWL8 WBL11 WBLB11 RBL11 q8_11 qb8_11 VDD VSS zapsram8_bitcell
xr8c12 WWL8 RWL8 WBL12 WBLB12 RBL12 q8_12 qb8_12 VDD VSS zapsram8_bitcell
xr8c13 WWL8 RWL8 WBL13 WBLB13 RBL13 q8_13 qb8_13 VDD VSS zapsram8_bitcell
xr8c14 WWL8 RWL8 WBL14 WBLB14 RBL14 q8_14 qb8_14 VDD VSS zapsram8_bitcell
xr8c15 WWL8 RWL8 WBL15 WBLB15 RBL15 q8_15 qb8_15 VDD VSS zapsram8_bitcell
xr9c0 WWL9 RWL9 WBL0 WBLB0 RBL0 q9_0 qb9_0 VDD VSS zapsram8_bitcell
xr9c1 WWL9 RWL9 WBL1 WBLB1 RBL1 q9_1 qb9_1 VDD VSS zapsram8_bitcell
xr9c2 WWL9 RWL9 WBL2 WBLB2 RBL2 q9_2 qb9_2 VDD VSS zapsram8_bitcell
xr9c3 WWL9 RWL9 WBL3 WBLB3 RBL3 q9_3 qb9_3 VDD VSS zapsram8_bitcell
xr9c4 WWL9 RWL9 WBL4 WBLB4 RBL4 q9_4 qb9_4 VDD VSS zapsram8_bitcell
xr9c5 WWL9 RWL9 WBL5 WBLB5 RBL5 q9_5 qb9_5 VDD VSS zapsram8_bitcell
xr9c6 WWL9 RWL9 WBL6 WBLB6 RBL6 q9_6 qb9_6 VDD VSS zapsram8_bitcell
xr9c7 WWL9 RWL9 WBL7 WBLB7 RBL7 q9_7 qb9_7 VDD VSS zapsram8_bitcell
xr9c8 WWL9 RWL9 WBL8 WBLB8 RBL8 q9_8 qb9_8 VDD VSS zapsram8_bitcell
xr9c9 WWL9 RWL9 WBL9 WBLB9 RBL9 q9_9 qb9_9 VDD VSS zapsram8_bitcell
xr9c10 WWL9 RWL9 WBL10 WBLB10 RBL10 q9_10 qb9_10 VDD VSS zapsram8_bitcell
xr9c11 WWL9 RWL9 WBL11 WBLB11 RBL11 q9_11 qb9_11 VDD VSS zapsram8_bitcell
xr9c12 WWL9 RWL9 WBL12 WBLB12 RBL12 q9_12 qb9_12 VDD VSS zapsram8_bitcell
xr9c13 WWL9 RWL9 WBL13 WBLB13 RBL13 q9_13 qb9_13 VDD VSS zapsram8_bitcell
xr9c14 WWL9 RWL9 WBL14 WBLB14 RBL14 q9_14 qb9_14 VDD VSS zapsram8_bitcell
xr9c15 WWL9 RWL9 WBL15 WBLB15 RBL15 q9_15 qb9_15 VDD VSS zapsram8_bitcell
xr10c0 WWL10 RWL10 WBL0 WBLB0 RBL0 q10_0 qb10_0 VDD VSS zapsram8_bitcell
xr10c1 WWL10 RWL10 WBL1 WBLB1 RBL1 q10_1 qb10_1 VDD VSS zapsram8_bitcell
xr10c2 WWL10 RWL10 WBL2 WBLB2 RBL2 q10_2 qb10_2 VDD VSS zapsram8_bitcell
xr10c3 WWL10 RWL10 WBL3 WBLB3 RBL3 q10_3 qb10_3 VDD VSS zapsram8_bitcell
xr10c4 WWL10 RWL10 WBL4 WBLB4 RBL4 q10_4 qb10_4 VDD VSS zapsram8_bitcell
xr10c5 WWL10 RWL10 WBL5 WBLB5 RBL5 q10_5 qb10_5 VDD VSS zapsram8_bitcell
xr10c6 WWL10 RWL10 WBL6 WBLB6 RBL6 q10_6 qb10_6 VDD VSS zapsram8_bitcell
xr10c7 WWL10 RWL10 WBL7 WBLB7 RBL7 q10_7 qb10_7 VDD VSS zapsram8_bitcell
xr10c8 WWL10 RWL10 WBL8 WBLB8 RBL8 q10_8 qb10_8 VDD VSS zapsram8_bitcell
xr10c9 WWL10 RWL10 WBL9 WBLB9 RBL9 q10_9 qb10_9 VDD VSS zapsram8_bitcell
xr10c10 WWL10 RWL10 WBL10 WBLB10 RBL10 q10_10 qb10_10 VDD VSS zapsram8_bitcell
xr10c11 WWL10 RWL10 WBL11 WBLB11 RBL11 q10_11 qb10_11 VDD VSS zapsram8_bitcell
xr10c12 WWL10 RWL10 WBL12 WBLB12 RBL12 q10_12 qb10_12 VDD VSS zapsram8_bitcell
xr10c13 WWL10 RWL10 WBL13 WBLB13 RBL13 q10_13 qb10_13 VDD VSS zapsram8_bitcell
xr10c14 WWL10 RWL10 WBL14 WBLB14 RBL14 q10_14 qb10_14 VDD VSS zapsram8_bitcell
xr10c15 WWL10 RWL10 WBL15 WBLB15 RBL15 q10_15 qb10_15 VDD VSS zapsram8_bitcell
xr11c0 WWL11 RWL11 WBL0 WBLB0 RBL0 q11_0 qb11_0 VDD VSS zapsram8_bitcell
xr11c1 WWL11 RWL11 WBL1 WBLB1 RBL1 q11_1 qb11_1 VDD VSS zapsram8_bitcell
xr11c2 WWL11 RWL11 WBL2 WBLB2 RBL2 q11_2 qb11_2 VDD VSS zapsram8_bitcell
xr11c3 WWL11 RWL11 WBL3 WBLB3 RBL3 q11_3 qb11_3 VDD VSS zapsram8_bitcell
xr11c4 WWL11 RWL11 WBL4 WBLB4 RBL4 q11_4 qb11_4 VDD VSS zapsram8_bitcell
xr11c5 WWL11 RWL11 WBL5 WBLB5 RBL5 q11_5 qb11_5 VDD VSS zapsram8_bitcell
xr11c6 WWL11 RWL11 WBL6 WBLB6 RBL6 q11_6 qb11_6 VDD VSS zapsram8_bitcell
xr11c7 WWL11 RWL11 WBL7 WBLB7 RBL7 q11_7 qb11_7 VDD VSS zapsram8_bitcell
xr11c8 WWL11 RWL11 WBL8 WBLB8 RBL8 q11_8 qb11_8 VDD VSS zapsram8_bitcell
xr11c9 WWL11 RWL11 WBL9 WBLB9 RBL9 q11_9 qb11_9 VDD VSS zapsram8_bitcell
xr11c10 WWL11 RWL11 WBL10 WBLB10 RBL10 q11_10 qb11_10 VDD VSS zapsram8_bitcell
xr11c11 WWL11 RWL11 WBL11 WBLB11 RBL11 q11_11 qb11_11 VDD VSS zapsram8_bitcell
xr11c12 WWL11 RWL11 WBL12 WBLB12 RBL12 q11_12 qb11_12 VDD VSS zapsram8_bitcell
xr11c13 WWL11 RWL11 WBL13 WBLB13 RBL13 q11_13 qb11_13 VDD VSS zapsram8_bitcell
xr11c14 WWL11 RWL11 WBL14 WBLB14 RBL14 q11_14 qb11_14 VDD VSS zapsram8_bitcell
xr11c15 WWL11 RWL11 WBL15 WBLB15 RBL15 q11_15 qb11_15 VDD VSS zapsram8_bitcell
xr12c0 WWL12 RWL12 WBL0 WBLB0 RBL0 q12_0 qb12_0 VDD VSS zapsram8_bitcell
xr12c1 WWL12 RWL12 WBL1 WBLB1 RBL1 q12_1 qb12_1 VDD VSS zapsram8_bitcell
xr12c2 WWL12 RWL12 WBL2 WBLB2 RBL2 q12_2 qb12_2 VDD VSS zapsram8_bitcell
xr12c3 WWL12 RWL12 WBL3 WBLB3 RBL3 q12_3 qb12_3 VDD VSS zapsram8_bitcell
xr12c4 WWL12 RWL12 WBL4 WBLB4 RBL4 q12_4 qb12_4 VDD VSS zapsram8_bitcell
xr12c5 WWL12 RWL12 WBL5 WBLB5 RBL5 q12_5 qb12_5 VDD VSS zapsram8_bitcell
xr12c6 WWL12 RWL12 WBL6 WBLB6 RBL6 q12_6 qb12_6 VDD VSS zapsram8_bitcell
xr12c7 WWL12 RWL12 WBL7 WBLB7 RBL7 q12_7 qb12_7 VDD VSS zapsram8_bitcell
xr12c8 WWL12 RWL12 WBL8 WBLB8 RBL8 q12_8 qb12_8 VDD VSS zapsram8_bitcell
xr12c9 WWL12 RWL12 WBL9 WBLB9 RBL9 q12_9 qb12_9 VDD VSS zapsram8_bitcell
xr12c10 WWL12 RWL12 WBL10 WBLB10 RBL10 q12_10 qb12_10 VDD VSS zapsram8_bitcell
xr12c11 WWL12 RWL12 WBL11 WBLB11 RBL11 q12_11 qb12_11 VDD VSS zapsram8_bitcell
xr12c12 WWL12 RWL12 WBL12 WBLB12 RBL12 q12_12 qb12_12 VDD VSS zapsram8_bitcell
xr12c13 WWL12 RWL12 WBL13 WBLB13 RBL13 q12_13 qb12_13 VDD VSS zapsram8_bitcell
xr12c14 WWL12 RWL12 WBL14 WBLB14 RBL14 q12_14 qb12_14 VDD VSS zapsram8_bitcell
xr12c15 WWL12 RWL12 WBL15 WBLB15 RBL15 q12_15 qb12_15 VDD VSS zapsram8_bitcell
xr13c0 WWL13 RWL13 WBL0 WBLB0 RBL0 q13_0 qb13_0 VDD VSS zapsram8_bitcell
xr13c1 WWL13 RWL13 WBL1 WBLB1 RBL1 q13_1 qb13_1 VDD VSS zapsram8_bitcell
xr13c2 WWL13 RWL13 WBL2 WBLB2 RBL2 q13_2 qb13_2 VDD VSS zapsram8_bitcell
xr13c3 WWL13 RWL13 WBL3 WBLB3 RBL3 q13_3 qb13_3 VDD VSS zapsram8_bitcell
xr13c4 WWL13 RWL13 WBL4 WBLB4 RBL4 q13_4 qb13_4 VDD VSS zapsram8_bitcell
xr13c5 WWL13 RWL13 WBL5 WBLB5 RBL5 q13_5 qb13_5 VDD VSS zapsram8_bitcell
xr13c6 WWL13 RWL13 WBL6 WBLB6 RBL6 q13_6 qb13_6 VDD VSS zapsram8_bitcell
xr13c7 WWL13 RWL13 WBL7 WBLB7 RBL7 q13_7 qb13_7 VDD VSS zapsram8_bitcell
xr13c8 WWL13 RWL13 WBL8 WBLB8 RBL8 q13_8 qb13_8 VDD VSS zapsram8_bitcell
xr13c9 WWL13 RWL13 WBL9 WBLB9 RBL9 q13_9 qb13_9 VDD VSS zapsram8_bitcell
xr13c10 WWL13 RWL13 WBL10 WBLB10 RBL10 q13_10 qb13_10 VDD VSS zapsram8_bitcell
xr13c11 WWL13 RWL13 WBL11 WBLB11 RBL11 q13_11 qb13_11 VDD VSS zapsram8_bitcell
xr13c12 WWL13 RWL13 WBL12 WBLB12 RBL12 q13_12 qb13_12 VDD VSS zapsram8_bitcell
xr13c13 WWL13 RWL13 WBL13 WBLB13 RBL13 q13_13 qb13_13 VDD VSS zapsram8_bitcell
xr13c14 WWL13 RWL13 WBL14 WBLB14 RBL14 q13_14 qb13_14 VDD VSS zapsram8_bitcell
xr13c15 WWL13 RWL13 WBL15 WBLB15 RBL15 q13_15 qb13_15 VDD VSS zapsram8_bitcell
xr14c0 WWL14 RWL14 WBL0 WBLB0 RBL0 q14_0 qb14_0 VDD VSS zapsram8_bitcell
xr14c1 WWL14 RWL14 WBL1 WBLB1 RBL1 q14_1 qb14_1 VDD VSS zapsram8_bitcell
xr14c2 WWL14 RWL14 WBL2 WBLB2 RBL2 q14_2 qb14_2 VDD VSS zapsram8_bitcell
xr14c3 WWL14 RWL14 WBL3 WBLB3 RBL3 q14_3 qb14_3 VDD VSS zapsram8_bitcell
xr14c4 WWL14 RWL14 WBL4 WBLB4 RBL4 q14_4 qb14_4 VDD VSS zapsram8_bitcell
xr14c5 WWL14 RWL14 WBL5 WBLB5 RBL5 q14_5 qb14_5 VDD VSS zapsram8_bitcell
xr14c6 WWL14 RWL14 WBL6 WBLB6 RBL6 q14_6 qb14_6 VDD VSS zapsram8_bitcell
xr14c7 WWL14 RWL14 WBL7 WBLB7 RBL7 q14_7 qb14_7 VDD VSS zapsram8_bitcell
xr14c8 WWL14 RWL14 WBL8 WBLB8 RBL8 q14_8 qb14_8 VDD VSS zapsram8_bitcell
xr14c9 WWL14 RWL14 WBL9 WBLB9 RBL9 q14_9 qb14_9 VDD VSS zapsram8_bitcell
xr14c10 WWL14 RWL14 WBL10 WBLB10 RBL10 q14_10 qb14_10 VDD VSS zapsram8_bitcell
xr14c11 WWL14 RWL14 WBL11 WBLB11 RBL11 q14_11 qb14_11 VDD VSS zapsram8_bitcell
xr14c12 WWL14 RWL14 WBL12 WBLB12 RBL12 q14_12 qb14_12 VDD VSS zapsram8_bitcell
xr14c13 WWL14 RWL14 WBL13 WBLB13 RBL13 q14_13 qb14_13 VDD VSS zapsram8_bitcell
xr14c14 WWL14 RWL14 WBL14 WBLB14 RBL14 q14_14 qb14_14 VDD VSS zapsram8_bitcell
xr14c15 WWL14 RWL14 WBL15 WBLB15 RBL15 q14_15 qb14_15 VDD VSS zapsram8_bitcell
xr15c0 WWL15 RWL15 WBL0 WBLB0 RBL0 q15_0 qb15_0 VDD VSS zapsram8_bitcell
xr15c1 WWL15 RWL15 WBL1 WBLB1 RBL1 q15_1 qb15_1 VDD VSS zapsram8_bitcell
xr15c2 WWL15 RWL15 WBL2 WBLB2 RBL2 q15_2 qb15_2 VDD VSS zapsram8_bitcell
xr15c3 WWL15 RWL15 WBL3 WBLB3 RBL3 q15_3 qb15_3 VDD VSS zapsram8_bitcell
xr15c4 WWL15 RWL15 WBL4 WBLB4 RBL4 q15_4 qb15_4 VDD VSS zapsram8_bitcell
xr15c5 WWL15 RWL15 WBL5 WBLB5 RBL5 q15_5 qb15_5 VDD VSS zapsram8_bitcell
xr15c6 WWL15 RWL15 WBL6 WBLB6 RBL6 q15_6 qb15_6 VDD VSS zapsram8_bitcell
xr15c7 WWL15 RWL15 WBL7 WBLB7 RBL7 q15_7 qb15_7 VDD VSS zapsram8_bitcell
xr15c8 WWL15 RWL15 WBL8 WBLB8 RBL8 q15_8 qb15_8 VDD VSS zapsram8_bitcell
xr15c9 WWL15 RWL15 WBL9 WBLB9 RBL9 q15_9 qb15_9 VDD VSS zapsram8_bitcell
xr15c10 WWL15 RWL15 WBL10 WBLB10 RBL10 q15_10 qb15_10 VDD VSS zapsram8_bitcell
xr15c11 WWL15 RWL15 WBL11 WBLB11 RBL11 q15_11 qb15_11 VDD VSS zapsram8_bitcell
xr15c12 WWL15 RWL15 WBL12 WBLB12 RBL12 q15_12 qb15_12 VDD VSS zapsram8_bitcell
xr15c13 WWL15 RWL15 WBL13 WBLB13 RBL13 q15_13 qb15_13 VDD VSS zapsram8_bitcell
xr15c14 WWL15 RWL15 WBL14 WBLB14 RBL14 q15_14 qb15_14 VDD VSS zapsram8_bitcell
xr15c15 WWL15 RWL15 WBL15 WBLB15 RBL15 q15_15 qb15_15 VDD VSS zapsram8_bitcell

* replica column, dummies on the data rows
xr0c_r WWL0 RWL0 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr1c_r WWL1 RWL1 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr2c_r WWL2 RWL2 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr3c_r WWL3 RWL3 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr4c_r WWL4 RWL4 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr5c_r WWL5 RWL5 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr6c_r WWL6 RWL6 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr7c_r WWL7 RWL7 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr8c_r WWL8 RWL8 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr9c_r WWL9 RWL9 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr10c_r WWL10 RWL10 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr11c_r WWL11 RWL11 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr12c_r WWL12 RWL12 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr13c_r WWL13 RWL13 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr14c_r WWL14 RWL14 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell
xr15c_r WWL15 RWL15 WBL_R WBLB_R RBL_R VSS VDD VDD VSS zapsram8_bitcell

* replica row, dummies on the data columns and the active replica cell at its far end
xr_rc0 VSS RWL_R WBL0 WBLB0 RBL0 VSS VDD VDD VSS zapsram8_bitcell
xr_rc1 VSS RWL_R WBL1 WBLB1 RBL1 VSS VDD VDD VSS zapsram8_bitcell
xr_rc2 VSS RWL_R WBL2 WBLB2 RBL2 VSS VDD VDD VSS zapsram8_bitcell
xr_rc3 VSS RWL_R WBL3 WBLB3 RBL3 VSS VDD VDD VSS zapsram8_bitcell
xr_rc4 VSS RWL_R WBL4 WBLB4 RBL4 VSS VDD VDD VSS zapsram8_bitcell
xr_rc5 VSS RWL_R WBL5 WBLB5 RBL5 VSS VDD VDD VSS zapsram8_bitcell
xr_rc6 VSS RWL_R WBL6 WBLB6 RBL6 VSS VDD VDD VSS zapsram8_bitcell
xr_rc7 VSS RWL_R WBL7 WBLB7 RBL7 VSS VDD VDD VSS zapsram8_bitcell
xr_rc8 VSS RWL_R WBL8 WBLB8 RBL8 VSS VDD VDD VSS zapsram8_bitcell
xr_rc9 VSS RWL_R WBL9 WBLB9 RBL9 VSS VDD VDD VSS zapsram8_bitcell
xr_rc10 VSS RWL_R WBL10 WBLB10 RBL10 VSS VDD VDD VSS zapsram8_bitcell
xr_rc11 VSS RWL_R WBL11 WBLB11 RBL11 VSS VDD VDD VSS zapsram8_bitcell
xr_rc12 VSS RWL_R WBL12 WBLB12 RBL12 VSS VDD VDD VSS zapsram8_bitcell
xr_rc13 VSS RWL_R WBL13 WBLB13 RBL13 VSS VDD VDD VSS zapsram8_bitcell
xr_rc14 VSS RWL_R WBL14 WBLB14 RBL14 VSS VDD VDD VSS zapsram8_bitcell
xr_rc15 VSS RWL_R WBL15 WBLB15 RBL15 VSS VDD VDD VSS zapsram8_bitcell
xr_rc_r VSS RWL_R WBL_R WBLB_R RBL_R VDD VSS VDD VSS zapsram8_bitcell

.ends zapsram8_array
