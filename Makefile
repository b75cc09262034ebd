# ==============================================================================
# Makefile   build, sign-off and tests of ARAM8
# ==============================================================================

SHELL   := bash
PYTHON  ?= python3
ARASIZE := $(PYTHON) -m arasize.cli
WORKERS ?= 2
export PDK_ROOT ?= /opt/pdk

.DEFAULT_GOAL := all

.PHONY: check-droop study-shields check-coupling-kpex all install tables characterise design size refined refine netlist layout signoff lvs-klayout check-coupling writeread-schematic pytest test clean study-body study-gmin study-offset study-tolerance study-edges study-pedestal crossings

# ------------------------------------------------------------------------------
# klayout-pex, in its own environment
# ------------------------------------------------------------------------------

KPEX_VERSION := 0.6.12
KPEX_VENV    := build/kpex/venv
KPEX         := $(KPEX_VENV)/bin/kpex
KPEX_RUN      = PDK=ihp-sg13g2 $(KPEX) extract --pdk ihp-sg13g2 --2.5D --threads 2
KPEX_PYTHONS := python3.13 python3.12 python3
KPEX_NETLIST := aram_array__aram_array/aram_array_k25d_pex_netlist.spice

# klayout-pex needs Python 3.12 or later, which arasize's own Python is not
$(KPEX):
	@python=""; for candidate in $(KPEX_PYTHONS); do \
	  if command -v $$candidate > /dev/null && $$candidate -c 'import sys; sys.exit(sys.version_info < (3, 12))'; then \
	    python=$$candidate; break; \
	  fi; \
	done; \
	if [ -z "$$python" ]; then echo "klayout-pex needs Python 3.12 or later, and none of $(KPEX_PYTHONS) is" >&2; exit 1; fi; \
	echo "klayout-pex $(KPEX_VERSION) into $(KPEX_VENV) with $$($$python --version)"; \
	rm -rf $(KPEX_VENV) && $$python -m venv $(KPEX_VENV) && \
	$(KPEX_VENV)/bin/pip install --quiet klayout-pex==$(KPEX_VERSION)

# ------------------------------------------------------------------------------
# main job
# ------------------------------------------------------------------------------

all: install signoff

install:
	$(PYTHON) -m pip install --quiet -e .

# the committed tables, from the kit's models at every corner
tables:
	$(ARASIZE) characterise --out tables --workers $(WORKERS)

# the same tables rebuilt, which signoff's rebuilt check compares with the committed ones
characterise:
	$(ARASIZE) characterise --out build/tables --workers $(WORKERS)

# the committed sizes, from the committed tables
design:
	$(ARASIZE) size --out design/aram8.json

# the same sizes rebuilt, which signoff's rebuilt check compares with the committed ones
size:
	$(ARASIZE) size --out build/design/aram8.json

# the committed refined sizes and agreement table, from the committed closed-form sizes
refined:
	$(ARASIZE) refine --start design/aram8.json --out design/aram8.refined.json \
	  --report doc/reports/agreement.rst --workers $(WORKERS)

# the same refinement from the rebuilt closed-form sizes, for signoff's rebuilt check
refine: size
	$(ARASIZE) refine --start build/design/aram8.json --out build/design/aram8.refined.json \
	  --report build/reports/agreement.rst --folder build/refine --workers $(WORKERS)

netlist:
	$(ARASIZE) netlist

layout:
	$(ARASIZE) layout

# signoff run exits 0 on SIGNOFF OPEN, so its last line is kept for the log
signoff: characterise size refine netlist layout
	mkdir -p build
	signoff run signoff/aram8.toml 2>&1 | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# the kit's KLayout LVS deck on every drawn cell, which signoff does not run
lvs-klayout: netlist layout
	$(ARASIZE) lvs

# couplings onto ST in signoff's extraction of the cell, the array and the block, against their budgets
check-coupling: netlist layout check-coupling-kpex
	signoff extract signoff/aram8.toml aram_cell aram_array aram8
	$(ARASIZE) coupling build/extracted/aram_cell.spice
	$(ARASIZE) coupling build/extracted/aram_array.spice
	$(ARASIZE) coupling build/extracted/aram8.spice --schematic build/netlist/aram8.spice

# The array's ST pairs again from klayout-pex, because signoff's Magic reads the
# nofill layers over the array as obstructions and loses the metal under them.
check-coupling-kpex: layout $(KPEX)
	rm -rf build/kpex/aram_array && mkdir -p build/kpex
	$(KPEX_RUN) --gds build/gds/aram_array.gds --cell aram_array --out-dir build/kpex/aram_array \
	  > build/kpex/aram_array.log 2>&1 || { tail -20 build/kpex/aram_array.log >&2; exit 1; }
	$(ARASIZE) coupling build/kpex/aram_array/$(KPEX_NETLIST)

# The droop bench on signoff's extraction of the block with pre_layout=1 restored, beside
# pre_layout=0 as extracted, because the kit's hv PMOS model drops the write gate's
# gate-induced drain leakage in the post-layout mode; the drawn junctions on ST stand in
# for Magic's where the two differ by more than 10 %.
check-droop: netlist layout
	signoff extract signoff/aram8.toml aram8
	$(ARASIZE) droop build/extracted/aram8.spice --gds build/gds/aram_cell.gds --workers $(WORKERS) \
	  --report doc/reports/droop.rst --figures doc/reports/droop.csv

# the write-and-read bench on the schematic at the row's corners, with its report
writeread-schematic: netlist
	$(ARASIZE) writeread --report doc/reports/writeread.rst

# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q

test: install $(KPEX) pytest signoff check-droop lvs-klayout check-coupling writeread-schematic

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# studies, outside CI
# ------------------------------------------------------------------------------

STUDIES := build/studies
CORNERS := tt ss_cold ff_hot fs_cold sf_hot
GMINS   := 1e-12 1e-15 1e-16
TEMPS   := 85 27 -20
SIM     := $(ARASIZE) sim --include build/netlist/aram_capunit.spice

# one cell read at nine levels, with its follower well on OUT and on VSS
study-body: netlist
	rm -rf $(STUDIES)/body && mkdir -p $(STUDIES)/body
	cp build/netlist/aram_cell.spice $(STUDIES)/body/well_out.spice
	awk '$$1 == "XMF" { $$5 = "VSS" } { print }' build/netlist/aram_cell.spice > $(STUDIES)/body/well_vss.spice
	grep -q '^XMF .* VSS sg13_hv_pmos' $(STUDIES)/body/well_vss.spice
	for corner in $(CORNERS); do \
	  for well in well_out well_vss; do \
	    $(SIM) benches/studies/cell_readback.sp --corner $$corner --include $(STUDIES)/body/$$well.spice \
	      --folder $(STUDIES)/body/$$well-$$corner > $(STUDIES)/body/$$well-$$corner.txt || exit 1; \
	    printf '%-8s %-9s %s\n' $$corner $$well "$$(grep -E '^(inl_mv|span_mv|gain)' $(STUDIES)/body/$$well-$$corner.txt | tr '\n' ' ')"; \
	  done; \
	done | tee $(STUDIES)/body/summary.txt

# one cell holding 2.4 V for 1 ms at tt, at three values of gmin and three
# temperatures, beside the op current drawn from ST held at 2.4 V
study-gmin: netlist
	rm -rf $(STUDIES)/gmin && mkdir -p $(STUDIES)/gmin
	for temp in $(TEMPS); do \
	  for gmin in $(GMINS); do \
	    for deck in cell_hold cell_hold_op; do \
	      $(SIM) benches/studies/$$deck.sp --corner tt --temp $$temp --option gmin=$$gmin \
	        --include build/netlist/aram_cell.spice --folder $(STUDIES)/gmin/$$deck-$$temp-$$gmin \
	        > $(STUDIES)/gmin/$$deck-$$temp-$$gmin.txt || exit 1; \
	    done; \
	    printf 'temp=%-4s gmin=%-6s %s\n' $$temp $$gmin \
	      "$$(grep -hE '^(droop_mv|st_droop_mv|held_v|leak_pa|cst_pf|hand_droop_mv)' $(STUDIES)/gmin/*-$$temp-$$gmin.txt | tr '\n' ' ')"; \
	  done; \
	done | tee $(STUDIES)/gmin/summary.txt

# offset closed form against fixed-seed follower pairs, at the sized follower and
# at 40/0.4 um, 40 and 400 pairs, two seeds
study-offset:
	rm -rf $(STUDIES)/offset && mkdir -p $(STUDIES)/offset
	for corner in tt ff_hot; do \
	  for follower in sized short; do \
	    case $$follower in short) sizes="--mf-l 0.4 --mf-ng 8";; *) sizes="";; esac; \
	    for pairs in 40 400; do \
	      for seed in 101 202; do \
	        run=$$corner-$$follower-$$pairs-$$seed; \
	        $(ARASIZE) offset --corner $$corner --pairs $$pairs --seed $$seed $$sizes \
	          --folder $(STUDIES)/offset/$$run > $(STUDIES)/offset/$$run.txt || exit 1; \
	        printf '%s\n' "$$(grep -E '^(offset at|predicted_sigma_mv|sampled_sigma_mv|ratio) ' $(STUDIES)/offset/$$run.txt | tr '\n' ' ')"; \
	      done; \
	    done; \
	  done; \
	done | tee $(STUDIES)/offset/summary.txt

# the alternating pattern held over sixteen read cycles at tt, at the limits
# file's tolerances, at tighter ones and at ngspice's defaults
study-tolerance: netlist
	rm -rf $(STUDIES)/tolerance && mkdir -p $(STUDIES)/tolerance
	set -o pipefail; for tolerance in limits tight default; do \
	  case $$tolerance in \
	    tight)   changes="--option reltol=1e-5 --option chgtol=1e-18";; \
	    default) changes="--option reltol=1e-3 --option abstol=1e-12 --option chgtol=1e-14";; \
	    *)       changes="";; \
	  esac; \
	  run=$(STUDIES)/tolerance/$$tolerance; \
	  start=$$SECONDS; \
	  $(ARASIZE) sim benches/studies/hold_tolerance.sp --corner tt $$changes --include build/netlist/aram8.spice \
	    --folder $$run > $$run.txt || exit 1; \
	  printf '%-8s wall_s=%-5s %s\n' $$tolerance $$((SECONDS - start)) "$$(grep -E '^drift_mv_' $$run.txt | tr '\n' ' ')"; \
	done | tee $(STUDIES)/tolerance/summary.txt

# the pedestal bench at 1 ns and 10 ns WR edges, at the five corners
study-edges: netlist
	rm -rf $(STUDIES)/edges && mkdir -p $(STUDIES)/edges
	set -o pipefail; for edge in 1n 10n; do \
	  sed 's/^\.param edge=1n /.param edge='$$edge' /' benches/pedestal.sp > $(STUDIES)/edges/pedestal-$$edge.sp; \
	  grep -q "^\.param edge=$$edge " $(STUDIES)/edges/pedestal-$$edge.sp || exit 1; \
	  for corner in $(CORNERS); do \
	    run=$(STUDIES)/edges/$$edge-$$corner; \
	    $(ARASIZE) sim $(STUDIES)/edges/pedestal-$$edge.sp --corner $$corner --include build/netlist/aram8.spice \
	      --folder $$run > $$run.txt || exit 1; \
	    $(PYTHON) -m arasize.measure pedestal --log $$run/run.out >> $$run.txt || exit 1; \
	    printf '%-4s %-8s %s\n' $$edge $$corner "$$(grep -E '^(variation_mv|pedestal_06_mv|pedestal_24_mv) ' $$run.txt | tr '\n' ' ')"; \
	  done; \
	done | tee $(STUDIES)/edges/summary.txt

# the pedestal at ST split into the write gate's step and the residue of the
# select cycle that follows it, with and without the dummies, at tt and ff_hot
study-pedestal: netlist
	rm -rf $(STUDIES)/pedestal && mkdir -p $(STUDIES)/pedestal
	$(PYTHON) -c 'import sys; from arasize import simulate; simulate.write_bare(*sys.argv[1:])' \
	  build/netlist/aram8.spice $(STUDIES)/pedestal/aram8_bare.spice
	set -o pipefail; for netlist in build/netlist/aram8.spice $(STUDIES)/pedestal/aram8_bare.spice; do \
	  for corner in tt ff_hot; do \
	    run=$(STUDIES)/pedestal/$$(basename $$netlist .spice)-$$corner; \
	    $(ARASIZE) sim benches/studies/pedestal_split.sp --corner $$corner --include $$netlist \
	      --folder $$run > $$run.txt || exit 1; \
	    printf '%-10s %-7s %s\n' $$(basename $$netlist .spice) $$corner \
	      "$$(grep -E '^(gate_mv|select_mv)_[048] ' $$run.txt | tr '\n' ' ')"; \
	  done; \
	done | tee $(STUDIES)/pedestal/summary.txt

# process and cap corner pairs of the crossings, then ss and ff against the other cap
CROSSINGS      := tt:typ ss:wcs ff:bcs fs:wcs sf:bcs ss:bcs ff:wcs
CROSSING_TEMPS := -20 85

# the settle bench at both temperature ends of every crossing, 3.3 V
crossings: netlist
	rm -rf $(STUDIES)/crossings && mkdir -p $(STUDIES)/crossings
	set -o pipefail; for pair in $(CROSSINGS); do \
	  process=$${pair%:*}; cap=$${pair#*:}; \
	  for temp in $(CROSSING_TEMPS); do \
	    run=$(STUDIES)/crossings/$$process-$$cap-$$temp; \
	    $(ARASIZE) sim benches/settle.sp --include build/netlist/aram8.spice --corner tt \
	      --process $$process --cap $$cap --temp $$temp --folder $$run > $$run.txt || exit 1; \
	    $(PYTHON) -m arasize.measure settle --folder $$run --log $$run/run.out >> $$run.txt || exit 1; \
	    printf '%-3s %-4s %4s  %s\n' $$process $$cap $$temp "$$(grep -E '^(rise_mv|fall_mv|rise_us|fall_us) ' $$run.txt | tr '\n' ' ')"; \
	  done; \
	done | tee $(STUDIES)/crossings/summary.txt

# the array's ST-to-ST coupling from Magic and klayout-pex, and from klayout-pex on
# a copy with the shields deleted, which must fail
SHIELDS := $(STUDIES)/shields

study-shields: netlist layout $(KPEX)
	rm -rf $(SHIELDS) && mkdir -p $(SHIELDS)/copy
	cp -r arasize design xschem $(SHIELDS)/copy/
	patch -d $(SHIELDS)/copy -p1 --quiet < tests/faults/shields_deleted.patch
	cd $(SHIELDS)/copy && $(PYTHON) -m arasize.cli layout --out gds
	signoff extract signoff/aram8.toml aram_array
	$(KPEX_RUN) --gds build/gds/aram_array.gds --cell aram_array --out-dir $(SHIELDS)/shielded > $(SHIELDS)/shielded.log 2>&1
	$(KPEX_RUN) --gds $(SHIELDS)/copy/gds/aram_array.gds --cell aram_array --out-dir $(SHIELDS)/unshielded \
	  > $(SHIELDS)/unshielded.log 2>&1
	set -o pipefail; for run in magic:build/extracted/aram_array.spice shielded:$(SHIELDS)/shielded/$(KPEX_NETLIST) \
	    deleted:$(SHIELDS)/unshielded/$(KPEX_NETLIST); do \
	  $(ARASIZE) coupling $${run#*:} > $(SHIELDS)/$${run%%:*}.txt; \
	  [ $$? -le 1 ] || { cat $(SHIELDS)/$${run%%:*}.txt >&2; exit 1; }; \
	  printf '%-9s %s\n' $${run%%:*} "$$(grep '^largest' $(SHIELDS)/$${run%%:*}.txt)"; \
	done | tee $(SHIELDS)/summary.txt
	@grep -q '^deleted .*FAIL$$' $(SHIELDS)/summary.txt || { echo "the copy without shields passes the coupling check" >&2; exit 1; }
