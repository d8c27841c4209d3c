# lutra-slice

SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.DEFAULT_GOAL := demo

VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed
CONFIG := signoff/lutra.toml

.PHONY: demo cells lef lef-update check-layout extract characterise views views-update test signoff check clean pdk-root wiring sweep

# create the Python 3.11 environment once
$(INSTALLED): pyproject.toml
	@base=""; \
	for candidate in python3.11 python3; do \
	  if $$candidate -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null; then \
	    base=$$candidate; break; \
	  fi; \
	done; \
	if [ -z "$$base" ]; then echo "error: no Python 3.11 found (tried python3.11 and python3)" >&2; exit 1; fi; \
	echo "creating $(VENV) with $$base"; \
	$$base -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@touch $@

# check the kit location
pdk-root:
	@if [ -z "$${PDK_ROOT:-}" ]; then echo "error: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; fi
	@if [ ! -d "$$PDK_ROOT/ihp-sg13g2" ]; then echo "error: PDK_ROOT has no ihp-sg13g2 folder" >&2; exit 1; fi

# generate slices and arrays
cells: $(INSTALLED) pdk-root
	$(PYTHON) -m lutra.build --out build
	$(PYTHON) -m lutra.arrays --out build

# check the slices of build/ against the template and the kit (run after cells)
check-layout: $(INSTALLED) pdk-root
	$(PYTHON) -m lutra.check build

# compare committed LEF with the generated one
lef: cells
	@if diff -ru lef build/lef; then \
	  echo "lef/ matches build/lef"; \
	else \
	  echo "error: lef/ differs from build/lef; review the diff, then run make lef-update" >&2; exit 1; \
	fi

lef-update:
	@if ! ls build/lef/*.lef >/dev/null 2>&1; then echo "error: build/lef holds no LEF; run make lef first" >&2; exit 1; fi
	cp build/lef/*.lef lef/

extract: pdk-root
	signoff extract $(CONFIG)

# Liberty of every library cell whose logic the characteriser knows, at tt and slow, from build/extracted
characterise: $(INSTALLED) pdk-root
	$(PYTHON) -m lutra.characterise --out build/characterise --lib build/lib

# Verilog and datasheets from the Liberty and the characterisation
views: $(INSTALLED)
	$(PYTHON) -m lutra.views --lib build/lib/lutra_tt.lib --results build/characterise/results.json \
	  --verilog build/verilog --datasheets build/datasheets

# copy the built views over the committed ones, after a review of the diff
views-update:
	@for built in build/lib/lutra_tt.lib build/lib/lutra_slow.lib; do \
	  if [ ! -f $$built ]; then echo "error: no $$built; run make characterise first" >&2; exit 1; fi; \
	done
	@if ! ls build/verilog/*.v build/datasheets/*.rst >/dev/null 2>&1; then \
	  echo "error: no built Verilog or datasheets; run make views first" >&2; exit 1; fi
	mkdir -p lib verilog doc/datasheets
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/*.rst doc/datasheets/

# wiring report, old layout against the current build
WIRING_CHECKOUT ?= .

wiring: $(INSTALLED) pdk-root
	$(PYTHON) benches/ring_buf/ring.py --checkout $(WIRING_CHECKOUT) --out build/ring_buf
	$(PYTHON) -m lutra.wiring_report --checkout $(WIRING_CHECKOUT) --ring build/ring_buf/ring.json \
	  --before doc/reports/wiring_before.json --out doc/reports/wiring.rst

# divider sweeps and sensitivity curves on the schematics, for the ECL against E2CL report
sweep: $(INSTALLED) pdk-root
	$(PYTHON) benches/sweep/plot.py --out build/sweep --png doc/reports/ecl_vs_e2cl_sensitivity.png

# tabulate the slices from the generator's report
define report_script
import json
import subprocess
import sys

cells = json.load(open(sys.argv[1]))
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
changed = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
if commit and changed:
    commit += " with local changes"
print("# lutra-slice build report")
print()
print("Made by make demo from build/report.json" + (" at commit " + commit if commit else "") + ".")
print()
print("| cell | width (um) | area (um2) | devices | generation CPU (s) |")
print("| --- | ---: | ---: | ---: | ---: |")
for name in sorted(cells):
    cell = cells[name]
    print(f"| {name} | {cell['width_um']:.2f} | {cell['area_um2']:.2f} | {cell['devices']} | {cell['generation_cpu_s']:.2f} |")
endef
export report_script

demo: cells
	$(PYTHON) -c "$$report_script" build/report.json > build/report.md
	@cat build/report.md

test: $(INSTALLED) pdk-root
	@status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "error: pytest collected no tests" >&2; fi; \
	exit $$status

# Fail on anything but a PASS or OPEN verdict. The log is kept because the CI
# script reads its last line again after printing the open items.
signoff: pdk-root
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	  *) echo "error: signoff did not pass: $$verdict" >&2; exit 1 ;; \
	esac

# run every stage in order, each timed
check:
	@for stage in test cells check-layout extract characterise views signoff; do \
	  echo "== make $$stage"; \
	  TIMEFORMAT="== $$stage: %1R s wall, %1U s user, %1S s system"; \
	  time $(MAKE) --no-print-directory $$stage; \
	done

clean:
	rm -rf build
