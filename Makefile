PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all test pytest signoff tables lock demo
all: rtl demo

demo: rtl
	signoff sim signoff/pemtrix.toml adc_demo --corner tt

tables:
	$(PYTHON) -m pemtrix.tables build/tables

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/ra_core.toml; core=$$?; \
	signoff run signoff/pemtrix.toml; status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; [ $$core -eq 0 ] && exit $$status; exit $$core

test: rtl layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# The lock is copied, never edited
lock:
	rsync -rl --exclude pending ../shared/lock/ .

include $(wildcard mk/*.mk)
