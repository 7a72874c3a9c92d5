# Ridge: true random number source on IHP SG13G2.
#   make          the main job: the whole macro at typical, its figures printed
#   make check    what CI runs: tests, then the whole sign-off, then the open items
#   make tables   regenerate the gm/ID and delay tables under benches/tables/
#   make benches  regenerate the typed parts of the whole-macro decks under benches/inc/
# Sign-off is the installed command `signoff`; only its last line SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIG := signoff/ridge.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: all deps macro test signoff pending check tables benches clean layout rules

all: macro

# The whole macro on transistors at the typical corner (both mismatch samples of the function row).
macro:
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

# CI: the tests, the sign-off run whole (it fails CI on any failure that is not pending), and the
# pending list, printed whatever the outcome.
check: deps
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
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

clean:
	rm -rf build
