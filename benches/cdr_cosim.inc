* clock recovery acting on dout during the frame, its RTL run by icarus through d_cosim. the
* adc bridges only read dout, lp and the sources, so the logic adds no load to dout beyond what
* the buffer and 20 fF present. the clock is 0.3% off 4 MHz with 2 ns edges, so that its phase
* walks against the chips, and rst_n is released in the chip with the carrier off

.model cdr_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cdr/haste_cdr.vvp"]
.model cdr_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model cdr_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

vcdr_clk cdr_clk 0 pulse(0 {vdd} 0 2n 2n 123.375n 250.75n)
vcdr_rst cdr_rst 0 pwl(0 0 1u 0 1.002u {vdd})

acdr_in [cdr_clk cdr_rst lp dout] [cdr_dclk cdr_drst cdr_dlp cdr_ddin] cdr_in
acdr [cdr_dclk cdr_drst cdr_dlp cdr_ddin] [cdr_dchip cdr_dvalid cdr_ddata cdr_ddvalid cdr_dlocked cdr_derror] cdr_rtl
acdr_out [cdr_dchip cdr_dvalid cdr_dlocked] [cdr_chip cdr_valid cdr_locked] cdr_out
