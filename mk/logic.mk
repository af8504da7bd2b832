# ==============================================================================
# logic.mk -- reset test and stock flow of the calibration SAR
# ==============================================================================

SAR_RESET_RUN ?= build/sar_reset
SAR_FLOW_RUN  ?= build/sar_flow

.PHONY: sar-reset sar-flow

sar-reset:
	bash bench/logic/sar_reset.sh $(SAR_RESET_RUN)

# The flow takes about a minute on two cores and starts afresh every time.
sar-flow:
	$(PYTHON) design/sar_flow.py $(SAR_FLOW_RUN)
