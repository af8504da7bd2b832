# SAR bench records

The records are stretches of sar_model runs at tt on the Verilog-A model, in the wrdata format of the bench, cut by tests/cases/cut_record.py. Only the rows around every change of more than 20 mV are kept, so linear interpolation between the kept rows gives the same levels and edges as the full record. calibration.dat, late_enable.dat and resets.dat come from the run after the SAR's start-up wait began to hold the previous code; swapped_comparator.dat is the first calibration after a reset, which that change does not touch.

The table gives each record and what it holds. Times are those of the bench's own sequence.

| Record | Time | Content |
|---|---|---|
| calibration.dat | 454 to 500 us | one calibration at an ideal code of 48 1/3, final code 48 |
| late_enable.dat | 585.5 to 635 us | cal_en raised 0.1 us after a sar_clk edge, ideal code 21.4 |
| resets.dat | 694 to 797 us | rst_n during a calibration, a whole calibration after it, and rst_n while cal_done is high |
| swapped_comparator.dat | 0 to 49.6 us | the bench with the comparator's inputs exchanged, ideal code 0.5, final code 63 |
| garbled.dat, no_trim5.dat | | typed in, with a value that is not a number and without the column trim5 |

The model of these runs had a trim step of 0.642358 mV and an offset of -6.85e-11 V.
