# censusgate build and sign-off

VENV = .venv
VENV_STAMP = $(VENV)/installed
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS = signoff/central.toml signoff/biasgen.toml
LIB_CELLS = INV_1 INV_2 TIEHI TIELO MAJ3_1 FA_1 TAP FILL
UNIT_CELLS = MAJ3_1 FA_1
YARDSTICK_CELLS = MAJ3_1 FA_1
LIB_CORNERS = tt_27 ss_125 ff_125 ss_m40

.PHONY: all cells corners lib lib-extended datasheet sizing slew-study yardstick rows loop biasgen-load steps-before views pictures signoff pending test pytest clean

# Build and sign off the library
all: cells signoff

# Make the Python environment from pyproject.toml
# Stamp the install, so that a newer pyproject.toml installs again.
# Compile the packages on every core after pip, which compiles one file at a time, and leave out
# the packages' own tests, which nothing here imports.
$(VENV_STAMP): pyproject.toml
	@echo "venv: installing the Python packages into $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-compile -e '.[test]'
	@echo "venv: compiling the packages"
	$(VENV)/bin/python -m compileall -q -j 0 -x '/site-packages/.*/tests/' $(VENV)/lib
	touch $@

# Draw every row cell and the PCell sample block, with their LEF
cells: $(VENV_STAMP)
	@start=$$(date +%s); $(PYTHON) -m censusgate.build || exit 1; \
	$(PYTHON) -m censusgate.samples || exit 1; \
	echo "time: cells $$(( $$(date +%s) - start )) s"

# Extract the row cells, check the extracted unit devices of the cells that have them, and characterise
# the cells into build/lib, one Liberty file per corner, with the Verilog models' specify delays from tt_27
# in build/verilog (7 minutes on 8 cores and 23 minutes on 2, most of it for FA_1)
lib: cells
	@start=$$(date +%s); $(SIGNOFF) extract signoff/central.toml $(LIB_CELLS) || exit 1; \
	$(PYTHON) -m censusgate.unit_check $(UNIT_CELLS) || exit 1; \
	$(PYTHON) -m censusgate.char --corners $(LIB_CORNERS) --cells $(LIB_CELLS) --out build/lib || exit 1; \
	echo "time: lib $$(( $$(date +%s) - start )) s"

# Characterise the extended corners tt_m40, tt_150 and ff_150 into build/lib-extended, check their
# Liberty with signoff, and run BIASGEN's rows at 150 C (reported, not part of make)
lib-extended: lib
	$(PYTHON) -m censusgate.char --corners-file signoff/extended_corners.toml --corners tt_m40 tt_150 ff_150 \
		--cells $(LIB_CELLS) --out build/lib-extended
	$(SIGNOFF) run signoff/extended.toml --only liberty,arcs,spec

# Characterise the kit's sg13g2_inv_1 at the seven corners into build/lib-kit, write doc/datasheet.rst from
# lib, build/lib-extended and build/lib-kit, and save the extended and kit Liberty for its test
datasheet: lib-extended
	@start=$$(date +%s); $(SIGNOFF) extract signoff/central.toml sg13g2_inv_1 || exit 1; \
	$(PYTHON) -m censusgate.char --kit --corners $(LIB_CORNERS) --cells sg13g2_inv_1 || exit 1; \
	$(PYTHON) -m censusgate.char --kit --corners-file signoff/extended_corners.toml --corners tt_m40 tt_150 ff_150 \
		--cells sg13g2_inv_1 || exit 1; \
	$(PYTHON) -m censusgate.char.datasheet || exit 1; \
	rm -rf tests/fixtures/datasheet/lib-extended tests/fixtures/datasheet/lib-kit; \
	cp -R build/lib-extended tests/fixtures/datasheet/lib-extended && cp -R build/lib-kit tests/fixtures/datasheet/lib-kit || exit 1; \
	echo "time: datasheet $$(( $$(date +%s) - start )) s"

# Solve the target bias of each corner and of the extended corners on BIASGEN's monitor arrays, with the
# target-bias row's limits (developers only; CI compares)
corners: $(VENV_STAMP)
	$(PYTHON) -m censusgate.corners
	$(PYTHON) -m censusgate.corners --extended

# Rerun the MAJ3_1 sizing study into doc/maj3_sizing.txt (developers only; about 5 minutes on 4 workers)
sizing: $(VENV_STAMP)
	$(PYTHON) -m censusgate.sizing

# Draw, extract and probe the inverter and majority candidates of the inverter slew study into
# doc/inverter_slew.txt, naming the commit (developers only; about 5 minutes on 3 workers)
slew-study: $(VENV_STAMP)
	$(PYTHON) -m censusgate.char.slew_study --commit $$(git rev-parse --short HEAD)

# Map MAJ3_1's and FA_1's Verilog models onto the kit's cells, for their yardstick areas
yardstick:
	flow/yardstick/run.sh $(YARDSTICK_CELLS)

# Tabulate MAJ3_1's, FA_1's and BIASGEN's row figures from the last sign-off and the last make lib-extended
# into doc/maj3_rows.txt, doc/fa1_rows.txt and doc/biasgen_rows.txt, and save the runs' values for the tests
# that compare them
rows: $(VENV_STAMP)
	$(PYTHON) -m censusgate.rows
	cp build/signoff/central/spec/values.csv tests/fixtures/rows/values.csv
	cp build/signoff/biasgen/spec/values.csv tests/fixtures/rows/biasgen_values.csv
	cp build/signoff/extended/spec/values.csv tests/fixtures/rows/extended_values.csv

# Run both of BIASGEN's return ratios, at VDD and at R, at every corner, VDDX and load, and the study of
# VDD's decoupling, naming the commit in both tables (developers only; about a minute on 3 workers)
loop: lib
	$(PYTHON) -m censusgate.biasgen --commit $$(git rev-parse --short HEAD)
	$(PYTHON) -m censusgate.biasgen --decoupling 37 51.5 66 --commit $$(git rev-parse --short HEAD)

# Extract MAJ3_1 and INV_1, and tabulate BIASGEN's rated load and its VGG decoupling at every gating
# corner into doc/biasgen_load.txt (developers only; about 40 s, 20 s of it on 3 workers)
biasgen-load: cells
	$(SIGNOFF) extract signoff/central.toml MAJ3_1 INV_1
	$(PYTHON) -m censusgate.rated_load

# Run the step bench on the single-loop BIASGEN of commit 6607361 and tabulate it into
# doc/biasgen_steps_before.txt, saving its values for the test that compares them (developers only)
# Write that schematic's eight strings of each array as one instance with m=8, as BIASGEN.cdl does now,
# which gives the same circuit and runs about four times faster. Go on past signoff's verdict, because ngspice
# stops three of the single-loop circuit's runs, and the table gives those as n/a.
steps-before: cells
	mkdir -p build/before
	git show 6607361:blocks/biasgen/BIASGEN.cdl | sed -E '/^XS[2-8] /d; s/^XS1 (.*)$$/XS \1 m=8/' > build/before/BIASGEN.cdl
	sed 's#blocks/biasgen/BIASGEN.cdl#build/before/BIASGEN.cdl#; s#^name = "biasgen"#name = "biasgen_before"#' \
		signoff/biasgen.toml > build/before/biasgen_before.toml
	-$(SIGNOFF) sim build/before/biasgen_before.toml biasgen_steps
	$(PYTHON) -m censusgate.rows --before build/signoff/biasgen_before.sim.biasgen_steps/spec/biasgen_steps

# Copy freshly built views and the row-fit report over the committed ones
views: cells lib
	cp build/lef/*.lef lef/
	cp build/isolated_fit.txt doc/isolated_fit.txt
	mkdir -p lib verilog && cp -R build/lib/. lib/ && cp build/verilog/*.v verilog/

# Render each row cell's layout for the cells page
pictures: cells
	$(PYTHON) -m censusgate.pictures

# Run every configuration whole, stopping at the first that fails
signoff: cells lib pending
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; start=$$(date +%s); \
		$(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).txt 2>&1; status=$$?; \
		cat build/signoff-$$(basename $$config .toml).txt; \
		tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
		[ $$status -eq 0 ] || exit $$status; \
		echo "time: signoff $$config $$(( $$(date +%s) - start )) s"; \
	done

# Print what is not met or not built yet, and check that every key the docs name stands in the list
pending: $(VENV_STAMP)
	@echo "pending: open rows of signoff/pending"
	@grep -v '^#' signoff/pending | grep -v '^$$' || true
	@$(PYTHON) -m censusgate.pending

# Run the tests, then the whole build and sign-off
test: pytest all

pytest: $(VENV_STAMP)
	@start=$$(date +%s); $(PYTHON) -m pytest -q || exit 1; \
	echo "time: pytest $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
