* ==============================================================================
* sar_link.inc -- calibration SAR through d_cosim, with its bridges
* ==============================================================================
* The SAR is the Verilator model of rtl/sar.sv built by 'make sar-cosim'. Its
* outputs reach the macro's own input inverters through 1 k, never a gate
* directly. Input vector {cmp, cal_en, rst_n, sar_clk}, output vector
* {trim[5:0], cal, zero_en, cal_busy, cal_done}, each listed from its MSB.

Aadc   [cmp cal_en rst_n sar_clk] [d_cmp d_cal_en d_rst_n d_sar_clk] adc_sar
Asar   [d_cmp d_cal_en d_rst_n d_sar_clk]
+      [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_zero_en d_busy d_done] sar_cosim
Adac   [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_zero_en d_busy d_done]
+      [s_trim5 s_trim4 s_trim3 s_trim2 s_trim1 s_trim0 s_cal s_zero_en cal_busy cal_done] dac_sar
rlt5   s_trim5 trim5 1k
rlt4   s_trim4 trim4 1k
rlt3   s_trim3 trim3 1k
rlt2   s_trim2 trim2 1k
rlt1   s_trim1 trim1 1k
rlt0   s_trim0 trim0 1k
rlcal  s_cal   cal   1k
rlzen  s_zero_en zero_en 1k

.model adc_sar   adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model dac_sar   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=1n t_fall=1n)
.model sar_cosim d_cosim    (simulation="$ROOT/build/sar/sar_cosim.so" delay=1n)
