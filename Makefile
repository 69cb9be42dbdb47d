CORNERS_BUILT := tt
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

.PHONY: setup lib slice slice-commit bench check unit lock clean FORCE

setup:
	bash tools/setup.sh

$(OGSIGMA): FORCE setup
	cargo build --release --locked --quiet

# fragments: one per cell and corner, rebuilt every time so that the deck cache decides
build/fragments/%.lib: $(OGSIGMA) FORCE
	$(OGSIGMA) characterise --cell cells/$(notdir $*).toml --corner $(patsubst %/,%,$(dir $*)) --out $@ $(JOBS_FLAG)

liberty/$(call library,tt): $(foreach cell,$(CELLS),build/fragments/tt/$(cell).lib)
	$(OGSIGMA) merge --out $@ $^

lib: $(foreach corner,$(CORNERS_BUILT),liberty/$(call library,$(corner)))

build/slice/$(call library,tt): $(foreach cell,$(SLICE_CELLS),build/fragments/tt/$(cell).lib)
	$(OGSIGMA) merge --out $@ $^

slice: build/slice/$(call library,tt)

slice-commit: slice
	mkdir -p liberty/slice
	cp build/slice/$(call library,tt) liberty/slice/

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
