# python environments from the pinned freezes in requirements/
PYTHON311 ?= python3.11

.venv/stamp: requirements/layout.txt
	rm -rf .venv
	$(PYTHON311) -m venv .venv
	.venv/bin/pip install --no-deps -r requirements/layout.txt
	touch $@

.venv-hdl21/stamp: requirements/hdl21.txt
	rm -rf .venv-hdl21
	$(PYTHON311) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --no-deps -r requirements/hdl21.txt
	touch $@
