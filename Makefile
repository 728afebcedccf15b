# ugra-fit

PYTHON ?= python3
JOBS ?= $(shell nproc)
SEED ?= 1
CELLS ?= AOI22xp33 OAI21xp5 XOR2xp5 MAJIxp5 NAND3xp33 INVx8 NAND2xp33 NOR2xp33 INVx1 BUFx2 BUFx3 DFFHQNx1 DFFHQNx2
CORNERS ?= tt ss ff
UGRAFIT = $(PYTHON) -m ugrafit -j $(JOBS) --seed $(SEED)
PIP = $(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore
STAGES = build/stage-times.txt

# Run a step and note its time in $(STAGES)
timed = @mkdir -p build; begin=$$(date +%s); $(2); status=$$?; \
	printf '%-16s %5d s\n' $(1) $$(( $$(date +%s) - begin )) >> $(STAGES); exit $$status

.PHONY: all setup setup-test characterize constraints design direct study test unit check-manifest signoff report bench deck-difference clean

all: characterize design

setup:
	$(PIP) $$($(PYTHON) -m ugrafit.requirements)

setup-test:
	$(PIP) $$($(PYTHON) -m ugrafit.requirements test plot)

characterize: setup
	$(call timed,characterise,$(UGRAFIT) characterize --cells $(CELLS) --corners $(CORNERS))

# Setup, hold and pulse width of the flip-flops, with their clock to output, outside CI: their searches take longer
# than CI's budget allows (README, Budgets)
FLIP_FLOPS ?= DFFHQNx1 DFFHQNx2
constraints: setup
	$(UGRAFIT) characterize --constraints --cells $(FLIP_FLOPS) --corners $(CORNERS) --out build/constraints

design: setup
	$(call timed,design,$(UGRAFIT) design)

direct: setup
	$(UGRAFIT) characterize --direct --cells $(CELLS) --corners $(CORNERS)

study: setup
	$(UGRAFIT) study collect
	$(UGRAFIT) study evaluate

test: setup-test characterize design unit check-manifest signoff report

unit: setup-test
	$(call timed,tests,$(PYTHON) -m pytest -v tests)

check-manifest:
	$(call timed,manifest,$(PYTHON) -m ugrafit.flow.manifest check build/manifest.json)

signoff:
	$(call timed,signoff,signoff run signoff/asap7.toml)

report: setup-test
	$(call timed,report,$(PYTHON) -m ugrafit.histograms --build build && $(PYTHON) -m ugrafit.summary --build build)

bench: setup-test
	$(PYTHON) -m ugrafit.bench -j $(JOBS)

deck-difference: direct
	$(PYTHON) -m ugrafit deck-difference

clean:
	rm -rf build
