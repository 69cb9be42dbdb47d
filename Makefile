CORNERS := tt ff ss fs sf
CELLS := sky130_fd_sc_hd__dfrtp_2
SLICE_CELLS := sky130_fd_sc_hd__dfrtp_2
JOBS ?=

export RUSTUP_HOME ?= /root/.rustup
export PATH := /root/.cargo/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

OGSIGMA := target/release/ogsigma
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS))

condition = $(1)_025C_1v80
library = ogsigma_hd__$(call condition,$(1)).lib

.PHONY: setup lib slice slice-commit report print-cells bench check unit lock clean FORCE

setup:
	bash tools/setup.sh

$(OGSIGMA): FORCE setup
	cargo build --release --locked --quiet

# fragments: one per cell and corner, rebuilt every time so that the deck cache decides
build/fragments/%.lib: $(OGSIGMA) FORCE
	$(OGSIGMA) characterise --cell cells/$(notdir $*).toml --corner $(patsubst %/,%,$(dir $*)) --out $@ $(JOBS_FLAG)

# one library per corner, merged from that corner's fragments
define corner_rules
liberty/$(call library,$(1)): $(foreach cell,$(CELLS),build/fragments/$(1)/$(cell).lib)
	$$(OGSIGMA) merge --out $$@ $$^

build/slice/$(call library,$(1)): $(foreach cell,$(SLICE_CELLS),build/fragments/$(1)/$(cell).lib)
	$$(OGSIGMA) merge --out $$@ $$^
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

lib: $(foreach corner,$(CORNERS),liberty/$(call library,$(corner)))

slice: $(foreach corner,$(CORNERS),build/slice/$(call library,$(corner)))

slice-commit: slice
	mkdir -p liberty/slice
	cp $(foreach corner,$(CORNERS),build/slice/$(call library,$(corner))) liberty/slice/

# the global-spread report of the committed libraries; check.sh rebuilds it and compares
report: $(OGSIGMA)
	$(OGSIGMA) spread --folder liberty $(foreach cell,$(CELLS),--cell $(cell)) --out reports/global_spread.md

# ngspice core time of dfrtp_2 CLK to Q at tt three ways; not part of check
bench: $(OGSIGMA)
	$(OGSIGMA) bench --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner tt $(JOBS_FLAG)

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
