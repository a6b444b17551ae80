# ==============================================================================
# crossings.mk : block benches at the crossings of the ranges
# ==============================================================================

CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_BENCHES := seu column_k boost sense_xor sense_amp standby up_shifter precharge
CROSSINGS_CORNERS := slow_high_vdd18 weak_nmos_cold fast_low_vdd slow_low_passives \
                     fast_high_passives
CROSSINGS_RUNS    := $(foreach bench,$(CROSSINGS_BENCHES), \
                         $(foreach corner,$(CROSSINGS_CORNERS),crossings-$(bench)-$(corner)))

.PHONY: crossings $(CROSSINGS_RUNS)

# ------------------------------------------------------------------------------
# One run per bench and crossing
# ------------------------------------------------------------------------------
# Outside CI. Run with make -j4 -k crossings, so that four runs share the
# cores and a missed row does not stop the rest. The longest benches come
# first in the list so that they start first.

crossings: $(CROSSINGS_RUNS)

define crossings_run
crossings-$(1)-$(2): xschem cosim-column
	$$(SIGNOFF) sim $$(CROSSINGS_CONFIG) $(1) --corner $(2) --samples 0 -j 1 \
	    --out build/crossings_$(1)_$(2)
endef

$(foreach bench,$(CROSSINGS_BENCHES), \
    $(foreach corner,$(CROSSINGS_CORNERS), \
        $(eval $(call crossings_run,$(bench),$(corner)))))
