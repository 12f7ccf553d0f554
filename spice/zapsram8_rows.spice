* ------------------------------------------------------------------
* zapsram8_rows.spice: sixteen row slices beside the array
* ------------------------------------------------------------------
* Written by scripts/gen_core.py; edit the script, not this file.

.subckt zapsram8_rows PL_N0 PL_N1 PL_N2 PL_N3 PH_N0 PH_N1 PH_N2 PH_N3 RWL_EN WWL_EN RWL0 RWL1 RWL2
+ RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4
+ WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS

xrow0 PL_N0 PH_N0 RWL_EN WWL_EN RWL0 WWL0 VDD VSS zapsram8_row
xrow1 PL_N1 PH_N0 RWL_EN WWL_EN RWL1 WWL1 VDD VSS zapsram8_row
xrow2 PL_N2 PH_N0 RWL_EN WWL_EN RWL2 WWL2 VDD VSS zapsram8_row
xrow3 PL_N3 PH_N0 RWL_EN WWL_EN RWL3 WWL3 VDD VSS zapsram8_row
xrow4 PL_N0 PH_N1 RWL_EN WWL_EN RWL4 WWL4 VDD VSS zapsram8_row
xrow5 PL_N1 PH_N1 RWL_EN WWL_EN RWL5 WWL5 VDD VSS zapsram8_row
xrow6 PL_N2 PH_N1 RWL_EN WWL_EN RWL6 WWL6 VDD VSS zapsram8_row
xrow7 PL_N3 PH_N1 RWL_EN WWL_EN RWL7 WWL7 VDD VSS zapsram8_row
xrow8 PL_N0 PH_N2 RWL_EN WWL_EN RWL8 WWL8 VDD VSS zapsram8_row
xrow9 PL_N1 PH_N2 RWL_EN WWL_EN RWL9 WWL9 VDD VSS zapsram8_row
xrow10 PL_N2 PH_N2 RWL_EN WWL_EN RWL10 WWL10 VDD VSS zapsram8_row
xrow11 PL_N3 PH_N2 RWL_EN WWL_EN RWL11 WWL11 VDD VSS zapsram8_row
xrow12 PL_N0 PH_N3 RWL_EN WWL_EN RWL12 WWL12 VDD VSS zapsram8_row
xrow13 PL_N1 PH_N3 RWL_EN WWL_EN RWL13 WWL13 VDD VSS zapsram8_row
xrow14 PL_N2 PH_N3 RWL_EN WWL_EN RWL14 WWL14 VDD VSS zapsram8_row
xrow15 PL_N3 PH_N3 RWL_EN WWL_EN RWL15 WWL15 VDD VSS zapsram8_row
.ends zapsram8_rows
