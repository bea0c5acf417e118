* model_instance: the verilog-a model on the level-shifter input nodes, so static_code.sp sets its code and output readout
.include model_card.sp
Nmodel vdd 0 vdl iref vcm inp vcm out test a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 clk rst_n a16 a16 astmic_fit
Vclk clk 0 0
Vrst_n rst_n 0 {vdl}
