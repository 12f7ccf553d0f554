* ------------------------------------------------------------------
* outputs.spice: 10 fF load on every Q output
* ------------------------------------------------------------------
cload_q0    q0    0 10f
cload_q1    q1    0 10f
cload_q2    q2    0 10f
cload_q3    q3    0 10f
cload_q4    q4    0 10f
cload_q5    q5    0 10f
cload_q6    q6    0 10f
cload_q7    q7    0 10f
cload_q8    q8    0 10f
cload_q9    q9    0 10f
cload_q10   q10   0 10f
cload_q11   q11   0 10f
cload_q12   q12   0 10f
cload_q13   q13   0 10f
cload_q14   q14   0 10f
cload_q15   q15   0 10f
