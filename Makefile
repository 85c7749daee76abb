# THADL cell library

PYTHON ?= python3
CELLS := thadl_tgdly4_1 thadl_hold_1
INSTALLED := build/.requirements

.PHONY: library views template test signoff check clean

$(INSTALLED): requirements.txt
	$(PYTHON) -m thadl.stage "pip install" -- $(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# every cell and view from source, into build/
library: $(INSTALLED)
	$(PYTHON) -m thadl.build $(CELLS)

# built views into cells/, for commit
views: library
	cp build/views/cdl/*.cdl cells/cdl/
	cp build/views/lef/*.lef cells/lef/
	cp build/views/verilog/*.v cells/verilog/

template: $(INSTALLED)
	$(PYTHON) -m thadl.tech.make_template

test: $(INSTALLED)
	$(PYTHON) -m thadl.stage "unit tests" -- $(PYTHON) -m pytest -v tests

signoff: library
	$(PYTHON) -m thadl.stage "signoff run" -- signoff run signoff/thadl.toml

check: test signoff

clean:
	rm -rf build
