# tiara-pairs build and sign-off

PYTHON ?= python3
CONFIGS := signoff/primitives.toml

.PHONY: all build cells signoff tables sizing test install clean

all: signoff

# write every layout and netlist under build/
build:
	$(PYTHON) -m tiara.build --out build

# characterise the lvt devices and the passives
tables:
	$(PYTHON) -m tiara.sizing.gmid --out build/gmid

# size the NMOS-input op-amp and rewrite its committed sizes
sizing: tables
	$(PYTHON) -m tiara.sizing opamp_nmos --tables build/gmid --write cells/opamp_nmos.toml

# refresh the committed netlists from a build
cells: build
	cp build/cells/*.spice cells/

# run the whole sign-off on each configuration
signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

install:
	$(PYTHON) -m pip install --quiet --requirement requirements.txt

test: install
	$(PYTHON) -m pytest

clean:
	rm -rf build
