* sequencer rtl in d_cosim between the bench controls and the macro
* a bench defines vclk, vrst, vpd and vsel2..vsel0

acontrols [clk rst_n pd sel2 sel1 sel0] [dclk drst_n dpd dsel2 dsel1 dsel0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asequencer [dclk drst_n dpd dsel2 dsel1 dsel0]
+ [dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0 dpre den_bias den_buf dfast dready] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
adrives [dsw0 dsw1 dsw2 dsw3 dsw4 dsw5 dsw6 dsw7 dpre den_bias den_buf dfast dready]
+ [sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf fast ready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p

