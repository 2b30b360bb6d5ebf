# Goosteer LNTA

CONFIG := signoff/goosteer.toml
BENCH ?= tran
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= 2
BLOCKS := $(wildcard benches/blocks/*.sp)

.PHONY: main sim test pytest signoff layout extract picture blocks crossed clean

# The main job: the whole circuit in the time domain at the typical corner
main: extract
	signoff sim $(CONFIG) tran --corner tt

# One bench at one corner while designing
sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pip install --quiet --requirement requirements-test.txt
	$(PYTHON) -m pytest -q tests

signoff: extract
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
	@for deck in $(BLOCKS); do echo "== $$deck"; scripts/blocksim $$deck $(CORNER) || exit 1; done

# Each block's shortest bench at the crossed corners, outside sign-off; writes build/crossed/table.md
crossed:
	$(PYTHON) scripts/crossed.py --jobs $(JOBS)

clean:
	rm -rf build spec
