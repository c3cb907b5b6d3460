CONFIG = signoff/whisper_drive.toml
CORNER ?= tt_3v3_27c
VENV = build/venv
STAMP = $(VENV)/installed

# the post scripts run as python3, so the environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest signoff function sim venv layout rules crossings thd_fine trim_records mismatch large_loads datasheet model_records

test: layout pytest signoff

GDS = build/gds/wd_core.gds
BIAS_GDS = build/gds/wd_bias.gds
TRIM_GDS = build/gds/wd_trim.gds
IP_GDS = build/gds/whisper_drive.gds
IP_LEF = build/lef/whisper_drive.lef
RUNS = build/signoff/whisper_drive/spec

venv: $(STAMP)

# a change to the package list reinstalls into the existing venv
$(STAMP): Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest klayout psutil matplotlib
	touch $@

pytest: $(STAMP)
	python3 -m pytest -q tests

# the amplifier simulates both drawn leaves extracted, so the GDS comes first
signoff: $(STAMP) layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/wd_core.toml || status=1; \
	signoff run signoff/wd_bias.toml || status=1; \
	signoff run signoff/wd_trim.toml || status=1; \
	signoff run signoff/whisper_drive_top.toml || status=1; \
	exit $$status

function: $(STAMP) layout
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner, for example make sim BENCH=loop CORNER=ss_3v0_m40c
sim: $(STAMP) layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the drawings and the LEF, built from their scripts and never committed
layout: $(STAMP)
	mkdir -p build/gds build/lef
	python3 layout/wd_core.py $(GDS)
	python3 layout/wd_bias.py $(BIAS_GDS)
	python3 layout/wd_trim.py $(TRIM_GDS)
	python3 layout/whisper_drive.py $(GDS) $(BIAS_GDS) $(TRIM_GDS) $(IP_GDS) $(IP_LEF)

# own measurement of LU.b, the wide-line spacing and the output path's
# current on the drawn core, and of LU.b and the spacing on the reference, the
# trim and the whole IP, kept in build/records for the datasheet
rules: layout
	mkdir -p build/records
	python3 layout/rules.py $(GDS) > build/records/rules.txt.part
	mv build/records/rules.txt.part build/records/rules.txt
	python3 layout/rules.py $(BIAS_GDS) --no-path > build/records/rules_bias.txt.part
	mv build/records/rules_bias.txt.part build/records/rules_bias.txt
	python3 layout/rules.py $(TRIM_GDS) --no-path > build/records/rules_trim.txt.part
	mv build/records/rules_trim.txt.part build/records/rules_trim.txt
	python3 layout/rules.py $(IP_GDS) --no-path > build/records/rules_ip.txt.part
	mv build/records/rules_ip.txt.part build/records/rules_ip.txt
	cat build/records/rules.txt build/records/rules_bias.txt build/records/rules_trim.txt build/records/rules_ip.txt

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: $(STAMP) layout
	records/crossings.sh

# the thd bench with tenfold tolerances against the bench as it stands, outside CI
thd_fine: $(STAMP) layout
	records/thd_fine.sh

# 100 mismatch samples of the offset (schematic, as the specification asks)
# and of the supply current, outside CI
mismatch: $(STAMP) layout
	mkdir -p build/records
	signoff sim $(CONFIG) offset --corner tt_3v3_27c --samples 100 --schematic --out build/records/offset100
	signoff sim $(CONFIG) iq --corner tt_3v3_27c --samples 100 --out build/records/iq100

# phase margin beyond the specification's 20 pF, nominal and over the
# mismatch samples of the configuration's own row, outside CI. signoff sim
# exits non-zero because the larger loads miss the 50 deg row, and its
# table in build/records/large_loads/spec holds every figure
# loop and thd at both ends of the trim code and at code 0 at the typical
# corner, and the trim bench with the passives against the transistors
trim_records: $(STAMP) layout
	signoff sim $(CONFIG) loop --corner tt_3v3_27c --samples 0 --at cload=10p,20p --at code=-32,0,31 --out build/records/trim/loop
	signoff sim $(CONFIG) thd --corner tt_3v3_27c --samples 0 --at code=-32,0,31 --out build/records/trim/thd
	signoff sim records/records.toml trim --corner ss_3v0_m40c_bcs,ff_3v6_125c_wcs --samples 0 --out build/records/trim/crossings

large_loads: $(STAMP) layout
	signoff sim $(CONFIG) loop --corner tt_3v3_27c,ss_3v0_m40c,ff_3v6_125c --at cload=30p,40p,50p,60p,70p,80p,100p,200p --out build/records/large_loads

# the model's thd against amplitude and frequency and its offset over many
# samples, from the model bench's folders of a finished signoff run
model_records: $(STAMP)
	mkdir -p build/records
	python3 -m whisper_drive.characterise --records $(RUNS)/model > build/records/model.md
	cat build/records/model.md

# the datasheet's tables and plots from finished runs of the four
# configurations, make large_loads, make mismatch and make rules, which this
# target never starts
datasheet: $(STAMP)
	@test -f $(IP_GDS) || { echo "datasheet: $(IP_GDS) is missing, run make layout first" >&2; exit 1; }
	@test -f build/records/rules.txt || { echo "datasheet: build/records/rules.txt is missing, run make rules first" >&2; exit 1; }
	python3 -m whisper_drive.datasheet $(RUNS) build/signoff/wd_core build/signoff/wd_bias build/signoff/whisper_drive_top build/records/large_loads/spec build/records build/records/rules.txt $(IP_GDS) doc/datasheet_figures.rst doc/datasheet_pins.rst doc/datasheet_trim.rst
	python3 -m whisper_drive.results README.md signoff/whisper_drive.toml=$(RUNS)/values.csv signoff/wd_core.toml=build/signoff/wd_core/spec/values.csv signoff/wd_bias.toml=build/signoff/wd_bias/spec/values.csv signoff/wd_trim.toml=build/signoff/wd_trim/spec/values.csv signoff/whisper_drive_top.toml=build/signoff/whisper_drive_top/spec/values.csv
	python3 -m whisper_drive.plots $(RUNS) doc
	python3 layout/picture.py $(GDS) doc/wd_core_layout.png
	python3 layout/picture.py $(BIAS_GDS) doc/wd_bias_layout.png
	python3 layout/picture.py $(TRIM_GDS) doc/wd_trim_layout.png
	python3 layout/picture.py $(IP_GDS) doc/whisper_drive_layout.png
