# ==============================================================================
# model.mk -- Verilog-A amplifier model, compiled with OpenVAF
# ==============================================================================

OPENVAF      ?= openvaf
MODEL_BUILD  := build/model
MODEL_OSDI   := $(MODEL_BUILD)/luzora_ota.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/luzora_ota.va
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@ > $(MODEL_BUILD)/openvaf.log 2>&1 || { cat $(MODEL_BUILD)/openvaf.log; exit 1; }
