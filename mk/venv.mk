# The project's Python venv (klayout-pex, matplotlib), installed by the project itself.
VENV        := $(BUILD)/venv
VENV_PYTHON := $(VENV)/bin/python
KPEX        := $(VENV)/bin/kpex
.PHONY: venv
venv: $(VENV)/.requirements.sha256
$(VENV)/.requirements.sha256: requirements.txt scripts/setup_venv.sh
	scripts/setup_venv.sh
