* ==============================================================================
* model_step.inc -- step bench around the Verilog-A amplifier model
* ==============================================================================
* The including script supplies the .model card luzora_amp, with parameters
* from block runs at the corner, and loads the compiled model.

.include settle_network.inc

Namp inp inn outp outn vocm vdd 0 zero_en trim5 trim4 trim3 trim2 trim1 trim0 luzora_amp
