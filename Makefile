# ==============================================================================
# Makefile   build, sign-off and tests of ARAM8
# ==============================================================================

SHELL   := bash
PYTHON  ?= python3
ARASIZE := $(PYTHON) -m arasize.cli
export PDK_ROOT ?= /opt/pdk

.PHONY: all install netlist layout signoff pytest test clean study-body

# ------------------------------------------------------------------------------
# main job
# ------------------------------------------------------------------------------

all: install signoff

install:
	$(PYTHON) -m pip install --quiet -e .

netlist:
	$(ARASIZE) netlist

layout:
	$(ARASIZE) layout

# signoff run exits 0 on SIGNOFF OPEN, so its last line is kept for the log
signoff: netlist layout
	mkdir -p build
	signoff run signoff/aram8.toml 2>&1 | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q

test: install pytest signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# studies, outside CI
# ------------------------------------------------------------------------------

STUDY     := build/studies/body
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
CORNERS   := tt:typ:27 ss:wcs:-20 ff:bcs:85 fs:wcs:-20 sf:bcs:85

# one cell read at nine levels, with its follower well on OUT and on VSS
study-body: netlist
	rm -rf $(STUDY) && mkdir -p $(STUDY) && cp $(SPICEINIT) $(STUDY)/
	cp build/netlist/aram_cell.spice $(STUDY)/well_out.spice
	awk '$$1 == "XMF" { $$5 = "VSS" } { print }' build/netlist/aram_cell.spice > $(STUDY)/well_vss.spice
	grep -q '^XMF .* VSS sg13_hv_pmos' $(STUDY)/well_vss.spice
	cd $(STUDY) && for corner in $(CORNERS); do \
	  IFS=: read mos cap temp <<< "$$corner"; \
	  for well in well_out well_vss; do \
	    sed -e "s#NETLIST#$$well.spice#" -e "s/mos_tt/mos_$$mos/" -e "s/cap_typ/cap_$$cap/" \
	        -e "s/^.temp 27/.temp $$temp/" $(CURDIR)/benches/studies/cell_readback.sp > $$well-$$mos.sp; \
	    PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $$well-$$mos.sp > $$well-$$mos.out 2>&1 || exit 1; \
	    printf '%-4s %-9s %s\n' $$mos $$well "$$(grep -E '^(inl|span)_mv' $$well-$$mos.out | tr '\n' ' ')"; \
	  done; \
	done | tee summary.txt
