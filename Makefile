# observedsigma set-up, characterisation and tests
PYTHON ?= python3
VENV := .venv
LIB := tt_025C_1v80
WORKERS ?= $(shell nproc)
TEST_WORKERS ?= $(shell nproc)

.PHONY: nominal test signoff clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

nominal: $(VENV)/installed
	$(VENV)/bin/observedsigma nominal --cells cells/core.txt --lib $(LIB) --workers $(WORKERS)

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q -n $(TEST_WORKERS) --dist loadscope

signoff: nominal
	signoff run signoff/observedsigma.toml

clean:
	rm -rf build
