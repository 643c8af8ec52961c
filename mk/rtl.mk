# ----------------------------------------------------------------------------
# rtl.mk  correction logic, pipeline model and their testbenches
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
RTL_DIR  := rtl
RTL_OUT  := build/rtl

RTL_SOURCES := $(RTL_DIR)/clockpipe_correction.sv \
               $(RTL_DIR)/clockpipe_correction_cosim.sv

MODEL_SOURCES := $(RTL_DIR)/clockpipe_model_pkg.sv \
                 $(RTL_DIR)/clockpipe_model.sv

DRIVERS := model_codes_tb model_residue_tb model_threshold_tb model_widths_tb logic_bench logic_reset

.PHONY: rtl logic_bench logic_reset
rtl: $(RTL_OUT)/clockpipe_correction_cosim.vvp $(DRIVERS:%=$(RTL_OUT)/%.vvp)

$(RTL_OUT)/clockpipe_correction_cosim.vvp: $(RTL_SOURCES) | $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s clockpipe_correction_cosim -o $@ $(RTL_SOURCES)

# ------------------------------------------------------------------ drivers

$(RTL_OUT)/model_codes_tb.vvp $(RTL_OUT)/logic_bench.vvp: $(RTL_OUT)/%.vvp: \
        $(MODEL_SOURCES) $(RTL_DIR)/clockpipe_correction.sv tb/%.sv | $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

$(RTL_OUT)/model_residue_tb.vvp $(RTL_OUT)/model_threshold_tb.vvp $(RTL_OUT)/model_widths_tb.vvp: \
        $(RTL_OUT)/%.vvp: \
        $(RTL_DIR)/clockpipe_model_pkg.sv tb/%.sv | $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

$(RTL_OUT)/logic_reset.vvp: $(RTL_DIR)/clockpipe_correction.sv tb/logic_reset.sv | $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s logic_reset -o $@ $^

$(RTL_OUT):
	mkdir -p $@

# ------------------------------------------------------------------ logic benches

# Each run writes its log where signoff asks, and fails when vvp fails or
# any of the bench's figures is missing from the log.
LOGIC_RUN := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/logic)

define logic_run
	@mkdir -p $(LOGIC_RUN)
	@status=0; $(VVP) -n $(abspath $<) +seed=1 > $(LOGIC_RUN)/$@.log 2>&1 || status=$$?; \
	cat $(LOGIC_RUN)/$@.log; \
	if [ $$status -ne 0 ]; then echo "$@: vvp exited with status $$status"; exit 1; fi; \
	for figure in $(1); do \
	    grep -Eq "^$$figure = [0-9]+$$" $(LOGIC_RUN)/$@.log || { echo "$@: no $$figure printed"; exit 1; }; \
	done
endef

logic_bench: $(RTL_OUT)/logic_bench.vvp
	$(call logic_run,failures words_checked)

logic_reset: $(RTL_OUT)/logic_reset.vvp
	$(call logic_run,unknown_outputs)
