* ------------------------------------------------------------------
* cell.sp: bitcell read current against bitline voltage
* ------------------------------------------------------------------
* Included after the corner's models and the block netlists. The cell
* stores 1 and its read wordline is high, as in a read.

.csparam vdd = {vdd}

vdd  vdd  0 {vdd}
vrwl rwl  0 {vdd}
vq   q    0 {vdd}
vqb  qb   0 0
vrbl rbl  0 {vdd}
xcell 0 rwl 0 0 rbl q qb vdd 0 zapsram8_bitcell

.dc vrbl 0 {vdd} 5m

.control
  run
  let i_cell = -i(vrbl)
  wrdata cell_current.txt i_cell
.endc
