# QUAREL

CONFIG := signoff/quarel.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all chain test deps signoff trim-table minimum-drive clean

# Run the whole chain at the typical corner
all: chain

chain:
	signoff sim $(CONFIG) chain_minimum --corner $(CORNER)
	signoff sim $(CONFIG) chain --corner $(CORNER)
	signoff sim $(CONFIG) startup --corner $(CORNER)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

trim-table:
	$(PYTHON) -m quarel.trim write

minimum-drive:
	$(PYTHON) -m quarel.drive write

clean:
	rm -rf build
