PYTHON ?= python3
VENV := .venv
VENV_HDL := .venv-hdl21
CELLS := gm_unit gm_row switch_slice switch_boxes trim_cell compensation reset mac regfile tapreg tile


.PHONY: all build netlists layouts signoff test unit venvs clean

all: build signoff

build: netlists layouts

netlists: | $(VENV_HDL)/.done
	$(VENV_HDL)/bin/python -m meridian_mac.netlist build/spice $(CELLS)

layouts: | $(VENV)/.done
	$(VENV)/bin/python -m meridian_mac.layout build/gds $(CELLS)

signoff: build
	@echo 'signoff/pending:' && cat signoff/pending
	signoff run signoff/meridian.toml

unit: | $(VENV)/.done
	$(VENV)/bin/python -m pytest -q tests

test: build unit signoff

venvs: $(VENV)/.done $(VENV_HDL)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Hdl21 and its pins need Python 3.11 or 3.12, so this venv may use another Python than $(PYTHON).
$(VENV_HDL)/.done: requirements-hdl21.txt
	@python=$$(scripts/hdl21-python '$(PYTHON)') && \
	    echo "$(VENV_HDL): $$python ($$("$$python" -V 2>&1))" && \
	    rm -rf $(VENV_HDL) && \
	    "$$python" -m venv $(VENV_HDL)
	$(VENV_HDL)/bin/pip install -q -r requirements-hdl21.txt
	touch $@

clean:
	rm -rf build
