PYTHON ?= python3
KITS = sky130 sg13g2
CONFIGS = dice8x8_sky130 dice8x8_sg13g2
DEFAULT_KIT = sky130

.PHONY: all setup build test unit signoff signoff-all clean

all: build signoff

# Install the package and its test tools once a checkout
setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

build: setup
	for kit in $(KITS); do $(PYTHON) -m isobit build --kit $$kit || exit 1; done

signoff: build
	signoff run signoff/dice8x8_$(DEFAULT_KIT).toml

unit: build
	$(PYTHON) -m pytest -q tests

signoff-all: build
	scripts/signoff_all $(CONFIGS)

test: unit signoff-all

clean:
	rm -rf build
