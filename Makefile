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

.PHONY: all deps macro test signoff pending check tables benches clean layout rules mismatch crossings parity guards scurve tau8 skewcheck plots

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
# (DRC, LVS, extraction, its row and its planted fault) beside the whole sign-off run (each fails
# CI on any failure that is not pending; the array's report is printed after the main one), and
# the pending list, printed whatever the outcome.
check: deps layout
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	mkdir -p build; \
	( signoff run $(ARRAY) > build/array_signoff.log 2>&1; echo $$? > build/array_signoff.rc ) & \
	signoff run $(CONFIG) || status=1; \
	wait; \
	echo "== signoff run $(ARRAY)"; cat build/array_signoff.log; \
	[ "$$(cat build/array_signoff.rc)" = 0 ] || status=1; \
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
# sequence, saves, per-latch records) and of the eight-bank tau deck (benches/recorded/tau8.sp);
# tests/test_generated.py checks that they are up to date.
benches:
	$(PYTHON) benches/gen/make_macro_inc.py
	$(PYTHON) benches/gen/make_tau_inc.py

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
# balance at tt, ss and ff (F1, F4), the hold margin at fast, hot, low core rail (F7), and the
# units' balance in their bank's own trees.
guards: layout
	signoff sim benches/recorded/guards.toml balance hold bank_balance -j 4 --out build/guards

# The S-curve (review R11): one latch's decisions under seeded noise sized from the noise bench at
# ss, -20 C, five skews around its balance skew, a probit fit (benches/recorded/scurve.toml).
scurve:
	signoff sim signoff/ridge.toml noise --corner ss --out build/scurve/noise
	n=build/scurve/noise/spec/noise/ss/run.log; signoff sim benches/recorded/scurve.toml scurve --corner ss \
	  --at sne=$$(sed -n 's/^sn_node = //p' $$n) --at snr=$$(sed -n 's/^sn_reset = //p' $$n) \
	  --at ind=$$(sed -n 's/^in_d_na = //p' $$n) --out build/scurve

# The eight-bank tau run on the regulator (review R9, R12), at ss, -20 C: the island at the test
# edge for the one-bank tau bench; s0 is that bench's balance skew at the same corner. On the
# regulator the unit's balance point is not s0, so tau is read by ridge.tau_fit with it left free.
tau8: layout
	signoff sim signoff/ridge.toml tau --corner ss --at temp=-20 --out build/tau8/one
	s0=$$(sed -n 's/^s0_ps = //p' build/tau8/one/spec/tau/ss_temp_-20.0/run.log); \
	signoff sim benches/recorded/tau8.toml tau8 --corner ss --at temp=-20 --at s0=$${s0}p --out build/tau8/m20
	$(PYTHON) -m ridge.tau_fit build/tau8/m20/spec/tau8/ss_s0_*_temp_-20.0/run.log

# The entropy command's balance skews against bisection on the same 32 extracted units, at tt,
# 25 C, codes 0 and 7 (benches/recorded/skewcheck.toml; sample 1 is the draw of the entropy
# command's first tt run).
skewcheck: layout
	signoff sim benches/recorded/skewcheck.toml skewcheck --corner tt --samples 2 -j 2 --out build/skewcheck

# The datasheet's plots (docs/*.png) from the run folders of a whole sign-off run (make signoff or
# make check first): island against code, rejection, loop gain, tau against code and temperature,
# the entropy of the 100 model dies.
plots:
	$(PYTHON) docs/plots/make_plots.py build/signoff/ridge

clean:
	rm -rf build
