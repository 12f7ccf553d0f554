* ------------------------------------------------------------------
* inputs.spice: kit buffers and loads on every macro input
* ------------------------------------------------------------------
* Each input enters through a sky130_fd_sc_hd__buf_2 on the bench's own
* supply vddio, with a 10 fF wire load.

* input buffers
xbuffer_clk    in_clk    0 0 vddio vddio clk    sky130_fd_sc_hd__buf_2
xbuffer_cen    in_cen    0 0 vddio vddio cen    sky130_fd_sc_hd__buf_2
xbuffer_wen    in_wen    0 0 vddio vddio wen    sky130_fd_sc_hd__buf_2
xbuffer_rst_n  in_rst_n  0 0 vddio vddio rst_n  sky130_fd_sc_hd__buf_2
xbuffer_a0     in_a0     0 0 vddio vddio a0     sky130_fd_sc_hd__buf_2
xbuffer_a1     in_a1     0 0 vddio vddio a1     sky130_fd_sc_hd__buf_2
xbuffer_a2     in_a2     0 0 vddio vddio a2     sky130_fd_sc_hd__buf_2
xbuffer_a3     in_a3     0 0 vddio vddio a3     sky130_fd_sc_hd__buf_2
xbuffer_d0     in_d0     0 0 vddio vddio d0     sky130_fd_sc_hd__buf_2
xbuffer_d1     in_d1     0 0 vddio vddio d1     sky130_fd_sc_hd__buf_2
xbuffer_d2     in_d2     0 0 vddio vddio d2     sky130_fd_sc_hd__buf_2
xbuffer_d3     in_d3     0 0 vddio vddio d3     sky130_fd_sc_hd__buf_2
xbuffer_d4     in_d4     0 0 vddio vddio d4     sky130_fd_sc_hd__buf_2
xbuffer_d5     in_d5     0 0 vddio vddio d5     sky130_fd_sc_hd__buf_2
xbuffer_d6     in_d6     0 0 vddio vddio d6     sky130_fd_sc_hd__buf_2
xbuffer_d7     in_d7     0 0 vddio vddio d7     sky130_fd_sc_hd__buf_2
xbuffer_d8     in_d8     0 0 vddio vddio d8     sky130_fd_sc_hd__buf_2
xbuffer_d9     in_d9     0 0 vddio vddio d9     sky130_fd_sc_hd__buf_2
xbuffer_d10    in_d10    0 0 vddio vddio d10    sky130_fd_sc_hd__buf_2
xbuffer_d11    in_d11    0 0 vddio vddio d11    sky130_fd_sc_hd__buf_2
xbuffer_d12    in_d12    0 0 vddio vddio d12    sky130_fd_sc_hd__buf_2
xbuffer_d13    in_d13    0 0 vddio vddio d13    sky130_fd_sc_hd__buf_2
xbuffer_d14    in_d14    0 0 vddio vddio d14    sky130_fd_sc_hd__buf_2
xbuffer_d15    in_d15    0 0 vddio vddio d15    sky130_fd_sc_hd__buf_2

* input wire loads
cload_clk    clk    0 10f
cload_cen    cen    0 10f
cload_wen    wen    0 10f
cload_rst_n  rst_n  0 10f
cload_a0     a0     0 10f
cload_a1     a1     0 10f
cload_a2     a2     0 10f
cload_a3     a3     0 10f
cload_d0     d0     0 10f
cload_d1     d1     0 10f
cload_d2     d2     0 10f
cload_d3     d3     0 10f
cload_d4     d4     0 10f
cload_d5     d5     0 10f
cload_d6     d6     0 10f
cload_d7     d7     0 10f
cload_d8     d8     0 10f
cload_d9     d9     0 10f
cload_d10    d10    0 10f
cload_d11    d11    0 10f
cload_d12    d12    0 10f
cload_d13    d13    0 10f
cload_d14    d14    0 10f
cload_d15    d15    0 10f
