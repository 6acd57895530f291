# yeltia

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := yeltia_bias yeltia_gain yeltia_buffer yeltia_feedback
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := ac noise loop thd rails neighbour function startup fbnet op psrr overload
CONFIG := signoff/yeltia.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

.PHONY: all netlists layout extract picture benches check test signoff thd-sweep datasheet clean

all: netlists extract benches

netlists: $(NETLISTS) build/yeltia.spice

# schematic of the drawn cell: the leaf netlists under the top level, without estimated wire loads
build/yeltia.spice: $(NETLISTS) spice/yeltia.spice
	@echo "schematic yeltia"
	@for netlist in $(NETLISTS); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^\*\*/d' -e '/^\*\.iopin/d' $$netlist; \
	done > $@.tmp
	@grep -v -e '^cw_' -e '^\* estimated' spice/yeltia.spice >> $@.tmp
	@mv $@.tmp $@

# the whole amplifier drawn by the layout script, as GDS, with its computed rails and block outlines
LAYOUT_OUTPUTS := build/layout/yeltia.gds build/layout/yeltia_rails.spice build/layout/yeltia_blocks.txt

layout: $(LAYOUT_OUTPUTS)

$(LAYOUT_OUTPUTS) &: $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	@echo "layout yeltia"
	@rm -f build/layout/*.mag $(LAYOUT_OUTPUTS)
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/yeltia.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -h "^yeltia:" build/layout/magic.log || true
	@for output in $(LAYOUT_OUTPUTS); do test -s $$output || exit 1; done

# Magic's extraction of the drawn cell, with parallel fingers merged so the benches run fast
extract: build/layout/yeltia_merged.spice

build/extracted/yeltia.spice: build/layout/yeltia.gds build/yeltia.spice
	@echo "extract yeltia"
	@signoff extract signoff/yeltia_layout.toml yeltia

build/layout/yeltia_merged.spice: build/extracted/yeltia.spice yeltia/merge.py
	@python3 -m yeltia.merge $< $@

# picture of the layout for the documentation
picture: doc/layout.png

doc/layout.png: build/layout/yeltia.gds build/layout/yeltia_blocks.txt layout/picture.py
	@klayout -zz -r layout/picture.py -rd gds=$< -rd blocks=build/layout/yeltia_blocks.txt -rd png=$@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# the model at ss_cold, because its yield row is judged at 1.62 V, at ss_cold and ss_hot only
benches: netlists extract
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo "== model at ss_cold, where its yield row is judged (ss_cold and ss_hot, 1.62 V)"
	@signoff sim $(CONFIG) model --corner ss_cold --samples 0

test:
	python3 -m pytest -v tests

signoff: netlists extract
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# THD against the echo's amplitude at three corners, too long for CI; recorded in doc/thd_sweep.csv
thd-sweep: netlists extract
	@python3 doc/datasheet.py thd-sweep

# the datasheet's tables and plots, from the last signoff run of signoff/yeltia.toml and the sweep
datasheet: picture
	@python3 doc/datasheet.py tables plots

clean:
	rm -rf build spec
