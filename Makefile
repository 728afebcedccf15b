# ugra-fit

PYTHON ?= python3
JOBS ?= $(shell nproc)
SEED ?= 1
CELLS ?= AOI22xp33 OAI21xp5 XOR2xp5 MAJIxp5 NAND3xp33 INVx8
CORNERS ?= tt ss ff
UGRAFIT = $(PYTHON) -m ugrafit -j $(JOBS) --seed $(SEED)

.PHONY: all characterize direct study test unit signoff report bench deck-difference clean

all: characterize

characterize:
	$(UGRAFIT) characterize --cells $(CELLS) --corners $(CORNERS)

direct:
	$(UGRAFIT) characterize --direct --cells $(CELLS) --corners $(CORNERS)

study:
	$(UGRAFIT) study collect
	$(UGRAFIT) study evaluate

test: characterize unit signoff report

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run signoff/asap7.toml

report:
	$(PYTHON) -m ugrafit.histograms --build build
	$(PYTHON) -m ugrafit.summary --build build

bench:
	$(PYTHON) -m ugrafit.bench -j $(JOBS)

deck-difference: direct
	$(PYTHON) -m ugrafit deck-difference

clean:
	rm -rf build
