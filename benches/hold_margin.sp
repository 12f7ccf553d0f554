* ------------------------------------------------------------------
* hold_margin.sp: bitcell butterfly curves for the hold margin
* ------------------------------------------------------------------
.include ../build/spice/zapsram8_bitcell.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Cell in hold
* ------------------------------------------------------------------
* Access devices off, write bitlines at VSS and the read bitline parked,
* as in standby.
vdd   vdd  0  {vdd}
xcell 0 0 0 0 0 q qb vdd 0 zapsram8_bitcell

* One sweep source reaches Q or QB through a resistor that alter opens,
* so both transfer curves come from this one instance and its one
* mismatch draw.
vunit  unit  0 0
bsweep sweep 0 v = {vdd} * v(unit)
rq     sweep q   1m
rqb    sweep qb  1t

.control
  dc vunit 0 1 1m
  let vq_forced   = v(q)
  let vqb_answer  = v(qb)
  alter rq  = 1e12
  alter rqb = 1e-3
  dc vunit 0 1 1m
  let vqb_forced  = v(qb)
  let vq_answer   = v(q)
  wrdata butterfly.txt dc1.vq_forced dc1.vqb_answer dc2.vqb_forced dc2.vq_answer
.endc
