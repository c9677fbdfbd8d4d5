# Verilog-A model

OPENVAF ?= openvaf
MODEL_OSDI = build/model/arophase.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/arophase.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@
