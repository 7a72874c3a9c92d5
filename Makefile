# Ridge: true random number source on IHP SG13G2.
#   make          the main job: the whole macro at typical, its figures printed
#   make check    what CI runs: draws the array, tests, the array's sign-off, the whole sign-off,
#                 then the open items
#   make tables   regenerate the gm/ID and delay tables under benches/tables/
#   make benches  regenerate the typed parts of the whole-macro decks under benches/inc/
# Sign-off is the installed command `signoff`; only its last line SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIG := signoff/ridge.toml
ARRAY := signoff/array.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: all deps macro test signoff pending check tables benches clean layout rules mismatch crossings parity guards

all: macro

# The whole macro on transistors at the typical corner (both mismatch samples of the function row).
macro: layout
	signoff sim $(CONFIG) macro --corner tt

# The Python packages that the project imports (product code and its tests), from PyPI.
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: rows, cells and faults of the specification not met or not built yet"
	@cat signoff/pending

# CI: the drawn array (built into build/, never committed), the tests, the array's own sign-off
# (DRC, LVS, extraction, its row and its planted fault), the sign-off run whole (it fails CI on any failure that is not pending), and the
# pending list, printed whatever the outcome.
check: deps layout
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	signoff run $(ARRAY) || status=1; \
	signoff run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

tables:
	$(PYTHON) benches/tables/make_tables.py

# The drawn latch array (a build output, never committed); signoff/array.toml judges it.
layout:
	$(PYTHON) layout/ridge_array16.py --out build/layout/ridge_array16.gds

# The kit's LU.b and wide-line space rules, measured on the drawn array (beside signoff's DRC).
rules: layout
	$(PYTHON) -m ridge.ihp_rules build/layout/ridge_array16.gds

# The include files of benches/macro.sp and benches/power.sp (pacing, noise sources, select
# sequence, saves, per-latch records); tests/test_generated.py checks that they are up to date.
benches:
	$(PYTHON) benches/gen/make_macro_inc.py

# Recorded runs outside CI (results, failures too, in docs/design-notes.md and docs/crossings.md).
# The balance skew of 32 extracted units (two mismatch samples of the 16-unit array) by bisection,
# noise off, at the island voltage of each of the 8 codes, at 25 C and at both ends of the range.
CODES_V := 0.95,0.9857,1.0214,1.0571,1.0928,1.1285,1.1642,1.1999
mismatch: layout
	signoff sim benches/recorded/mismatch.toml array_skew --corner tt --samples 2 -j 2 \
	  --at brk=6e-11 --at temp=-20,25,85 --at visl=$(CODES_V) --out build/mismatch
	$(PYTHON) -m ridge.mismatch build/mismatch/spec/array_skew

# Each block's shortest bench at the crossings of the specification's ranges that no locked corner
# reaches (benches/recorded/crossings.toml), and at the locked slow, cold corner.
CROSS_BENCHES := latch_m noise shift island regload startup
crossings:
	signoff sim benches/recorded/crossings.toml $(CROSS_BENCHES) -j 1 \
	  --corner ss,ff_hot_low,ss_bcs,ff_wcs,sf_cold,fs_cold --out build/crossings

# The forced-pattern parity bench (review R6) on the 128-latch core with the extracted arrays, at
# each locked corner: too long for CI (design notes), so recorded.
parity: layout
	signoff sim benches/recorded/parity.toml parity -j 3 --out build/parity

# The review guards that CI does not hold (benches/recorded/guards.toml): select and neighbour
# balance at tt, ss and ff (F1, F4) and the hold margin at fast, hot, low core rail (F7).
guards: layout
	signoff sim benches/recorded/guards.toml balance hold -j 4 --out build/guards

clean:
	rm -rf build
