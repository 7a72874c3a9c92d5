# Ridge: true random number source on IHP SG13G2.
#   make          the main job: the whole macro at typical, its figures printed
#   make check    what CI runs: tests, then the whole sign-off, then the open items
#   make tables   regenerate the gm/ID and delay tables under benches/tables/
# Sign-off is the installed command `signoff`; only its last line SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIG := signoff/ridge.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: all deps macro test signoff pending check tables clean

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

clean:
	rm -rf build
