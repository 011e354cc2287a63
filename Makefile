PYTHON ?= python3
CONFIG := signoff/funask.toml
TYPICAL := typ_1p20V_27C

.PHONY: all check pattern test signoff tables clean

all: test

# main job: decode the pattern at 20 mV, typical corner
pattern:
	signoff sim $(CONFIG) pattern --corner $(TYPICAL) --at vin=0.02 --samples 0
	cat build/signoff/funask.sim.pattern/spec/pattern/$(TYPICAL)_vin_0.02/post.log

# the test command that CI runs
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

tables:
	$(PYTHON) -m funask.gmid

clean:
	rm -rf build
