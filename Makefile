CORNERS := tt ff ss fs sf
CELLS := sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__sdfxtp_1
# the CI slice: these cells at every corner, and those of SLICE_TT_CELLS
# at tt alone, nominal, with the searches that statistics.toml's
# [[constraint.slice.cell]] gives them
SLICE_CELLS := sky130_fd_sc_hd__dfrtp_2
SLICE_TT_CELLS := sky130_fd_sc_hd__sdfxtp_1
# cells whose local sigma the library writes: a cell's sigma groups land
# only with its sigma-check record (review P4); the others are written
# nominal until then, their LVF on the pending list
LIB_SIGMA_CELLS := sky130_fd_sc_hd__dfrtp_2
JOBS ?=

export RUSTUP_HOME ?= /root/.rustup
export PATH := /root/.cargo/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

OGSIGMA := target/release/ogsigma
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS))

condition = $(1)_025C_1v80
library = ogsigma_hd__$(call condition,$(1)).lib

.PHONY: setup lib slice slice-commit report off-grid same-seed sigma-check print-cells bench search-cost check unit lock clean FORCE

setup:
	bash tools/setup.sh

$(OGSIGMA): FORCE setup
	cargo build --release --locked --quiet

# local sigma is characterised at the nominal corner only
SIGMA_CORNER := tt

# fragments: one process a cell builds every corner's over one pool of JOBS
# workers, rebuilt every time so that the deck cache decides; constraint
# searches at every corner of the library; the slice searches its own arcs
# at tt only, where it also takes their sigma, and its sample counts differ
$(foreach corner,$(CORNERS),build/fragments/$(corner)/%.lib) &: $(OGSIGMA) FORCE
	$(OGSIGMA) characterise --cell cells/$*.toml $(foreach corner,$(CORNERS),--corner $(corner)) --out 'build/fragments/{corner}/$*.lib' $(JOBS_FLAG) --checks library $(if $(filter $*,$(LIB_SIGMA_CELLS)),--sigma-corner $(SIGMA_CORNER) --samples library --check-samples library)

$(foreach corner,$(CORNERS),build/slice/fragments/$(corner)/%.lib) &: $(OGSIGMA) FORCE
	$(OGSIGMA) characterise --cell cells/$*.toml $(foreach corner,$(CORNERS),--corner $(corner)) --out 'build/slice/fragments/{corner}/$*.lib' $(JOBS_FLAG) --sigma-corner $(SIGMA_CORNER) --samples slice --check-corner $(SIGMA_CORNER) --checks slice --check-samples slice

$(foreach cell,$(SLICE_TT_CELLS),build/slice/fragments/$(SIGMA_CORNER)/$(cell).lib): build/slice/fragments/$(SIGMA_CORNER)/%.lib: $(OGSIGMA) FORCE
	$(OGSIGMA) characterise --cell cells/$*.toml --corner $(SIGMA_CORNER) --out $@ $(JOBS_FLAG) --checks slice

# one library per corner, merged from that corner's fragments
define corner_rules
liberty/$(call library,$(1)): $(foreach cell,$(CELLS),build/fragments/$(1)/$(cell).lib)
	$$(OGSIGMA) merge --out $$@ $$^
	$(if $(filter $(SIGMA_CORNER),$(1)),cat $(foreach cell,$(LIB_SIGMA_CELLS),build/fragments/$(1)/$(cell).sigma.md) > reports/local_sigma_$(1).md)
	$(if $(filter $(SIGMA_CORNER),$(1)),cat $(foreach cell,$(CELLS),build/fragments/$(1)/$(cell).checks.md) > reports/constraints_$(1).md)

build/slice/$(call library,$(1)): $(foreach cell,$(SLICE_CELLS) $(if $(filter $(SIGMA_CORNER),$(1)),$(SLICE_TT_CELLS)),build/slice/fragments/$(1)/$(cell).lib)
	$$(OGSIGMA) merge --out $$@ $$^
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# the side states that gave each delay entry, at every corner
lib: $(foreach corner,$(CORNERS),liberty/$(call library,$(corner)))
	cat $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/fragments/$(corner)/$(cell).sides.md)) > reports/side_states.md

slice: $(foreach corner,$(CORNERS),build/slice/$(call library,$(corner)))

slice-commit: slice
	mkdir -p liberty/slice
	cp $(foreach corner,$(CORNERS),build/slice/$(call library,$(corner))) liberty/slice/

# the global-spread report of the committed libraries; check.sh rebuilds it and compares
report: $(OGSIGMA)
	$(OGSIGMA) spread --folder liberty $(foreach cell,$(CELLS),--cell $(cell)) --out reports/global_spread.md

# constraint tables of the committed tt library against direct searches off
# their grid; each cell is a target of its own, so that any cell's failure
# fails the whole, and puts its own record into the one report, so they run
# one at a time
.NOTPARALLEL: off-grid
off-grid: $(foreach cell,$(CELLS),off-grid/$(cell))
off-grid/%: $(OGSIGMA)
	$(OGSIGMA) off-grid --cell cells/$*.toml --corner $(SIGMA_CORNER) --library liberty/$(call library,$(SIGMA_CORNER)) --out reports/off_grid_$(SIGMA_CORNER).md $(JOBS_FLAG)

# dfrtp_2 CLK to Q rise sigma and removal at one point each against the decks
# typed out by hand with the same seeds, and setup rise searched directly at
# the slice's interpolated entry (0.2823108 ns, 0.2823108 ns); run after make slice
same-seed: $(OGSIGMA)
	$(OGSIGMA) same-seed --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner $(SIGMA_CORNER) $(JOBS_FLAG)

# the independent sigma check of the committed library, 1600 samples a
# point, for each cell whose sigma the library writes, a target a cell as
# off-grid is, each putting its own record into the one report, so they run
# one at a time; not part of check
.NOTPARALLEL: sigma-check
sigma-check: $(foreach cell,$(LIB_SIGMA_CELLS),sigma-check/$(cell))
sigma-check/%: $(OGSIGMA)
	$(OGSIGMA) sigma-check --cell cells/$*.toml --corner $(SIGMA_CORNER) --library liberty/$(call library,$(SIGMA_CORNER)) --out reports/sigma_check.md $(JOBS_FLAG)

# rows of the Monte Carlo constraint search: each rule at the quickest clock
# on the kit's three constrained transitions, which share a settled transient
# as a table row does, removal at the slowest clock too, and the CLK high pulse
row = $(foreach constrained,0.01 0.5 1.5,--check $(1):$(2),$(constrained))
SEARCH_COST_CHECKS := $(call row,setup_rising,0.01) $(call row,hold_rising,0.01) $(call row,recovery_rising,0.01) $(call row,removal_rising,0.01) $(call row,removal_rising,1.5) --check min_pulse_width:0.01,0.01

# ngspice core time of dfrtp_2 CLK to Q at tt three ways, and the Monte Carlo
# constraint search of one setup row against halving and the floor; not part of check
bench: $(OGSIGMA)
	$(OGSIGMA) bench --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner tt $(JOBS_FLAG)
	$(OGSIGMA) search-bench --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner tt $(call row,setup_rising,0.01) --samples 50 --build build/bench $(JOBS_FLAG)

# Monte Carlo constraint search cost of every rule, 50 samples a point; not part of check
search-cost: $(OGSIGMA)
	$(OGSIGMA) search-bench --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner tt $(SEARCH_COST_CHECKS) --samples 50 --out reports/search_cost_tt.md $(JOBS_FLAG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

unit: setup
	cargo test --release --locked

check: setup
	bash tools/check.sh

clean:
	rm -rf build

print-cells:
	@echo $(CELLS)
