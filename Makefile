# Goosteer LNTA

CONFIG := signoff/goosteer.toml
BENCH ?= tran
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= 2
BLOCKS := $(wildcard benches/blocks/*.sp)

.PHONY: main sim test requirements pytest signoff layout extract picture blocks crossed skewed iip3 blocker datasheet clean

# The main job: the whole circuit in the time domain at the typical corner
main: extract
	signoff sim $(CONFIG) tran --corner tt

# One bench at one corner while designing
sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff
	$(MAKE) blocks CORNER=tt

requirements:
	$(PYTHON) -m pip install --quiet --requirement requirements.txt --requirement requirements-test.txt

pytest: requirements
	$(PYTHON) -m pytest -q tests

signoff: extract requirements
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; exit $$status

# The drawn core: Magic runs the script in batch, then EXTBlock goes onto the rppd bodies
layout: build/layout/lnta_core.gds

build/layout/lnta_core.gds: layout/lnta_core.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lnta_core.tcl \
	  < /dev/null > build/lnta_core.magic.log 2>&1
	@test -f $@ || { grep -i -A3 error build/lnta_core.magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# The core's extracted netlist with each device's fingers merged, which both configurations simulate.
# Magic's own netlist comes from a copy of the configuration without the extracted key.
extract: build/extracted/lnta_core.merged.spice

build/extracted/lnta_core.merged.spice: build/layout/lnta_core.gds layout/merge_fingers.py $(wildcard circuits/lnta_core.sp circuits/lnta_match.sp circuits/lnta_follower.sp circuits/lnta_bank.sp circuits/lnta_gm_cell.sp)
	sed '/^extracted = /d' signoff/lnta_core.toml > build/lnta_core_magic.toml
	signoff extract build/lnta_core_magic.toml lnta_core
	cp build/extracted/lnta_core.spice build/extracted/lnta_core.magic.spice
	$(PYTHON) layout/merge_fingers.py build/extracted/lnta_core.magic.spice $@

# The layout picture in doc/
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/lnta_core.gds doc/lnta_core.png

# Block benches at one corner, outside sign-off
blocks:
	@test -n "$(BLOCKS)" || { echo "blocks: no deck in benches/blocks" >&2; exit 1; }
	@for deck in $(BLOCKS); do echo "== $$deck"; scripts/blocksim $$deck $(CORNER) || exit 1; done

# Each block's shortest bench at the crossed corners, outside sign-off; writes build/crossed/table.md
crossed:
	$(PYTHON) scripts/crossed.py --jobs $(JOBS)

# Stability, balance and start-up of the whole circuit at sf and fs with the core extracted, and the loops' gate-bias
# range from their block bench, outside sign-off (recorded in doc/skewed_corners.md); writes build/skewed/table.md.
# It fails when a run fails or prints no figure, when signoff simulated the core's schematic, or when circuits/
# changed during the run.
skewed: extract
	$(PYTHON) scripts/skewed.py --jobs $(JOBS)

# Two-tone IIP3 at code 8, tt and ss_hot, on the extracted core, outside sign-off (recorded in Two-tone IIP3, Results).
# The bench goes into a copy of the configuration so that sign-off never runs it. A corner fails when its run
# fails, prints no iip3_dbm, or simulated the core's schematic.
iip3: extract
	mkdir -p build/iip3
	{ cat $(CONFIG); printf '%s\n' '' '[[bench]]' 'name = "iip3"' 'deck = "benches/iip3.sp"' \
	  'post = "python3 scripts/two_tone.py $$SIGNOFF_DIR"' 'minutes = 60'; } > build/iip3/goosteer.toml
	printf '%s\n' tt ss_hot | xargs -P $(JOBS) -I CORNER bash -c ' \
	  log=build/iip3/CORNER.log; TIMEFORMAT="iip3 CORNER: %U s user, %S s system, %R s wall"; \
	  { time signoff sim build/iip3/goosteer.toml iip3 --corner CORNER --out build/iip3/CORNER; } > $$log 2>&1; \
	  status=$$?; cat $$log; \
	  if [ $$status -ne 0 ]; then echo "iip3: the CORNER run failed" >&2; exit 1; fi; \
	  if ! grep -Eq "iip3_dbm=-?[0-9]" $$log; then echo "iip3: the CORNER run printed no iip3_dbm" >&2; exit 1; fi; \
	  if grep -q "^Not a sign-off. Schematic of.*lnta_core" $$log; then echo "iip3: the CORNER run simulated the core schematic" >&2; exit 1; fi'

# Blocker transient at code 8, a -15 dBm tone at 1.8 and at 0.9 GHz, on the extracted core, outside sign-off
# (recorded in doc/blocker.md). As for iip3, the bench goes into a copy of the configuration. A run fails when
# it fails, prints no drop, range or recovery figure, or simulated the core's schematic.
BLOCKER_CORNERS ?= tt ss_hot ss_cold
blocker: extract
	mkdir -p build/blocker
	{ cat $(CONFIG); printf '%s\n' '' '[[bench]]' 'name = "blocker"' 'deck = "benches/blocker.sp"' \
	  'post = "python3 scripts/blocker.py $$SIGNOFF_DIR"' 'minutes = 60'; } > build/blocker/goosteer.toml
	for corner in $(BLOCKER_CORNERS); do printf '%s %s\n' $$corner 1800 $$corner 900; done | xargs -P $(JOBS) -L 1 bash -c ' \
	  run=build/blocker/$$0_$${1}mhz; log=$$run.log; TIMEFORMAT="blocker $$0 $$1 MHz: %U s user, %S s system, %R s wall"; \
	  rm -rf $$run; { time signoff sim build/blocker/goosteer.toml blocker --corner $$0 --at blocker_hz=$${1}e6 --out $$run; } > $$log 2>&1; \
	  status=$$?; cat $$log; \
	  if [ $$status -ne 0 ]; then echo "blocker: the $$0 $$1 MHz run failed" >&2; exit 1; fi; \
	  for figure in drop_db range_mv dc_recovery_us gain_recovery_us; do \
	    if ! grep -Eq " $$figure=-?[0-9]" $$log; then echo "blocker: the $$0 $$1 MHz run printed no $$figure" >&2; exit 1; fi; \
	  done; \
	  if grep -q "^Not a sign-off. Schematic of.*lnta_core" $$log; then echo "blocker: the $$0 $$1 MHz run simulated the core schematic" >&2; exit 1; fi'

# doc/datasheet.md and its plots: sweeps at every corner and the model at tt through signoff, and the
# tables of the last `signoff run` of $(CONFIG), which must be as new as the files it read
datasheet: extract
	$(PYTHON) -m pip install --quiet --requirement requirements-datasheet.txt
	$(PYTHON) scripts/datasheet.py --jobs $(JOBS)

clean:
	rm -rf build spec
