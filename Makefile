CONFIG := signoff/mocvf.toml
PYTHON ?= python3
CORNER ?= tt
BENCH ?= half

.PHONY: all main bench test unit signoff pending clean

all: test

# MAIN JOB
# The whole converter at five inputs, mid code, at one corner.
main:
	signoff sim $(CONFIG) transfer --corner $(CORNER)
	@$(PYTHON) -m meas.post transfer build/signoff/mocvf.sim.transfer/spec/transfer/$(CORNER) | grep -v ' = '

# ONE BENCH WHILE DESIGNING
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
