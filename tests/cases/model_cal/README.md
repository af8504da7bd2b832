# Model calibration records

three_draws.dat holds the first 139 us, three calibrations, of a model_cal run at tt, interpolated onto 0.5 us steps, with only the rows around every change of more than 20 mV kept. Its draws come from the script's own seed, and the model had a trim step of 0.642358 mV and an offset of -6.85e-11 V. The final codes are 42, 49 and 17. no_cal_done.dat is typed in and lacks the column cal_done.
