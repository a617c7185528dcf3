# ---------------------------------------------------------------------------
# Makefile : flow of nilgai-shift, description to sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= .venv/bin/python
DESIGN   ?= design/rtps60.toml
BUILD    ?= build/rtps60
GDS      ?= build/gds
SIGNOFF  ?= signoff

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

# One thread for numpy's linear algebra in every step: the runs share the cores
# among themselves, and a thread count that follows the machine would change the
# last digits of the sizing from one host to another.
export OMP_NUM_THREADS      := 1
export OPENBLAS_NUM_THREADS := 1

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TOOL     := PYTHONPATH=src $(PYTHON) -m nilgai_shift.cli
CELLS    := rtps_load rtps60

.PHONY: all size render layout gds signoff check-load check-lines check-analytic check-strips plots plots-sparam \
        pictures study-load study-margin study-tank loss-split report-load report-lines report-layout \
        report-sparam crossings report-crossings tank tank-crossings report-tank check-ringdown \
        test \
        check \
        pending clean

all: signoff check-load check-lines check-analytic check-strips plots plots-sparam pictures tank \
     check-ringdown

# ------------------------------------------------------------------ flow ---

size:
	$(TOOL) size $(DESIGN) --build $(BUILD)

# The feed stubs and OBT lines are modelled on the paths that the layout plan draws.
render: size layout
	$(TOOL) render --build $(BUILD)

layout: size
	$(TOOL) layout --build $(BUILD)

# Magic prints no error status, so the script's last line is the proof of a whole run.
gds: layout
	mkdir -p $(GDS)
	for cell in $(CELLS); do \
	  rm -f $(GDS)/$$cell.gds; \
	  (cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $$cell.tcl \
	     > $$cell.magic.log 2>&1 < /dev/null); \
	  grep -q "NILGAI DONE" $(BUILD)/layout/$$cell.magic.log || \
	    { tail -20 $(BUILD)/layout/$$cell.magic.log; exit 1; }; \
	  test -s $(GDS)/$$cell.gds || { echo "no $(GDS)/$$cell.gds"; exit 1; }; \
	done
	$(TOOL) markers $(foreach cell,$(CELLS),$(GDS)/$(cell).gds)

signoff: render gds
	$(SIGNOFF) run signoff/rtps60.toml

# ------------------------------------------------------------------- OBT ---

# The test-mode tank at the three corners on the extracted load, the pair over its
# tail at ss_hot, the tail window and the residual against the sign-off's phases.
tank: signoff check-load
	$(TOOL) tank --build $(BUILD) --extracted build/extracted/rtps_load.spice \
	  --signoff build/signoff/rtps60 --plots build/plots

# The band of one code from a ring-down in .tran against the same circuit's own .ac.
check-ringdown: signoff check-load
	$(TOOL) ringdown --build $(BUILD) --extracted build/extracted/rtps_load.spice

# ------------------------------------------------------------ load views ---

# Extracted C and Q of the load against its schematic, at one code and corner.
check-load: render gds
	$(SIGNOFF) extract signoff/rtps60.toml rtps_load
	$(TOOL) compare-load --build $(BUILD) --extracted build/extracted/rtps_load.spice

# The extracted load's code-0 resistance and loss split into the gate access, the
# source-drain access, the wiring capacitance and the model's own part; outside CI.
loss-split:
	$(SIGNOFF) extract signoff/rtps60.toml rtps_load
	$(TOOL) loss-split --build $(BUILD) --extracted build/extracted/rtps_load.spice

# Line models against their second computations: field solver, Wheeler's rule, ngspice.
check-lines: render
	$(TOOL) check-lines --build $(BUILD)

# The analytic phase shifter against the sparam bench, schematic loads at tt.
check-analytic: render
	$(TOOL) check-analytic --build $(BUILD)

# Magic's strip-to-finger coupling of the drawn coupler against the model's C_S.
check-strips: gds
	$(TOOL) check-strips --build $(BUILD) --gds $(GDS)/rtps60.gds

# Pictures of the drawn cells, to look at rather than commit.
pictures: gds
	mkdir -p build/plots
	for cell in $(CELLS); do \
	  PYTHONPATH=src $(PYTHON) -m nilgai_shift.layout.picture $(GDS)/$$cell.gds build/plots/$${cell}_layout.png \
	    || exit 1; \
	done

plots: size
	$(TOOL) plot --build $(BUILD) --plots build/plots

# The phase shifter's curves from the sign-off's own sparam runs.
plots-sparam: signoff
	$(TOOL) plot-sparam --build $(BUILD) --signoff build/signoff/rtps60 --plots build/plots

# The phase shifter's datasheet tables from the last sign-off run and analytic check.
report-sparam:
	$(TOOL) report-sparam --build $(BUILD) --out doc

# The load's datasheet table from the last sign-off run, committed in doc/.
report-load:
	$(TOOL) report-load --build $(BUILD) --out doc/load_extracted.rst

# The coupler and line tables from the last sizing and line checks, committed in doc/.
report-lines: check-lines
	$(TOOL) report-lines --build $(BUILD) --out doc/coupler_figures.rst

# The drawn phase shifter's tables from the last layout, strip check and sign-off run.
report-layout:
	$(TOOL) report-layout --build $(BUILD) --gds $(GDS)/rtps60.gds --out doc/layout_figures.rst

# The sparam bench at the crossing corners on the extracted load, after make all and
# make check-load; it runs outside make all and CI.
crossings:
	$(TOOL) crossings --build $(BUILD) --extracted build/extracted/rtps_load.spice

# The crossing corners' table from the last make crossings, committed in doc/.
report-crossings:
	$(TOOL) report-crossings --build $(BUILD) --out doc/sparam_crossings.rst

# The design-space search of the load; it takes minutes and runs outside CI.
study-load:
	$(TOOL) study-load $(DESIGN) --build $(BUILD)
	$(TOOL) plot --build $(BUILD) --plots build/plots

# The load, series line and coupler sized together on the phase shifter's own
# figures; it draws and extracts every load of its grid and runs outside CI.
study-margin: size
	$(TOOL) study-margin $(DESIGN) --build $(BUILD)

# The test-mode tank at the crossing corners, against the tt map of make tank and the
# phases of make crossings; outside make all and CI.
tank-crossings:
	$(TOOL) tank-crossings --build $(BUILD) --extracted build/extracted/rtps_load.spice

# The tank study's tables from the last tank, ring-down, study and crossing runs, in doc/.
report-tank:
	$(TOOL) report-tank --build $(BUILD) --out doc/obt_tank_figures.rst

# The OBT lines and far ends of the tank study on the sparam and tank benches at the
# three corners, on the extracted load; outside make all and CI.
study-tank: render
	$(SIGNOFF) extract signoff/rtps60.toml rtps_load
	$(TOOL) study-tank --build $(BUILD) --extracted build/extracted/rtps_load.spice

# ----------------------------------------------------------------- tests ---

test:
	PYTHONPATH=src $(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending, the items not yet met or built:"
	@grep -v -E '^\s*(#|$$)' signoff/pending

check: test
	$(MAKE) all; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
