PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

LIBRARY := $(wildcard lib/bayquench/*.tcl)
PRIMITIVES := ccpair_small ccpair_medium ccpair_large capbank_small capbank_medium capbank_large mirror_small mirror_medium mirror_large
PRIMITIVE_GDS := $(PRIMITIVES:%=build/gds/%.gds)
PRIMITIVE_SPICE := $(PRIMITIVES:%=build/spice/%.spice)
CONFIGS := primitives sro_core

.PHONY: all layout netlists test unit signoff cost stepping lock clean $(CONFIGS:%=signoff-%)

all: layout netlists

layout: $(PRIMITIVE_GDS) build/gds/sro_core.gds

netlists: $(PRIMITIVE_SPICE) build/xschem/sro_core.spice

# LAYOUT
# Magic exits 0 when a script stops on an error, so its log is read for one.
define run_magic
	@mkdir -p build/log
	@rm -f $(2)
	$(MAGIC) $(1) </dev/null >build/log/$(notdir $(1)).txt 2>&1 || { tail -20 build/log/$(notdir $(1)).txt; exit 1; }
	@! grep -A3 '^Error parsing' build/log/$(notdir $(1)).txt
	@for file in $(2); do test -s $$file || { echo "no $$file"; exit 1; }; done
endef

$(PRIMITIVE_GDS) &: layout/primitives.tcl layout/sizes.tcl $(LIBRARY)
	$(call run_magic,layout/primitives.tcl,$(PRIMITIVE_GDS))

build/gds/sro_core.gds: layout/sro_core.tcl layout/sizes.tcl $(wildcard layout/bias*.tcl) layout/precharge.tcl $(LIBRARY)
	$(call run_magic,layout/sro_core.tcl,$@)

# NETLISTS
$(PRIMITIVE_SPICE) build/spice/sro_bias.spice build/spice/sro_precharge.spice &: layout/netlists.tcl layout/sizes.tcl lib/bayquench/netlist.tcl \
		layout/bias_netlist.tcl
	tclsh layout/netlists.tcl

build/xschem/sro_core.spice: xschem/sro_core.sch $(wildcard xschem/*.sym) xschem/xschemrc xschem/netlist.tcl \
		build/spice/capbank_large.spice build/spice/sro_bias.spice build/spice/sro_precharge.spice
	tclsh xschem/netlist.tcl xschem/sro_core.sch build/xschem

# EXTRACTED CORE
# The unit tests compare the tank bench with the extracted netlist, so it is written before them.
build/extracted/sro_core.spice: build/gds/sro_core.gds build/xschem/sro_core.spice signoff/sro_core.toml
	@mkdir -p build/log
	signoff extract signoff/sro_core.toml sro_core >build/log/extract-sro_core.txt 2>&1 || { tail -20 build/log/extract-sro_core.txt; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

# TESTS AND SIGN-OFF
# The checks in tests/after_signoff read the report of the signoff run before them.
test: all build/extracted/sro_core.spice
	@status=0; $(MAKE) --no-print-directory unit || status=1; \
	for config in $(CONFIGS); do $(MAKE) --no-print-directory signoff-$$config || status=1; done; \
	tclsh tests/run.tcl -dir tests/after_signoff || status=1; \
	exit $$status

unit:
	tclsh tests/run.tcl

$(CONFIGS:%=signoff-%): signoff-%: all
	@mkdir -p build/log
	signoff run signoff/$*.toml >build/log/signoff-$*.txt 2>&1; status=$$?; \
	cat build/log/signoff-$*.txt; exit $$status

signoff: $(CONFIGS:%=signoff-%)

# SIMULATION COST
# One fixed deck on the extracted core, about a CPU-minute; .ci/run calls it after make test.
cost: build/extracted/sro_core.spice
	tclsh benches/cost.tcl build/extracted/sro_core.spice build/cost/report.md

# GMIN AND SOURCE STEPPING
# Counts the analyses of the last sign-off run of sro_core whose operating point stepped.
stepping:
	tclsh benches/stepping.tcl build/signoff/sro_core/spec build/stepping/report.md

# Developers only: copies the locked specification in. CI never reads ../shared.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
