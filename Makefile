PYTHON ?= python3
CONFIG := signoff/gienotch.toml

.PHONY: setup run check test signoff desense sweep

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# trim the chain and reject the blocker, typical corner
run: setup
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) tones --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# the whole check as CI runs it
check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

desense: setup
	signoff sim $(CONFIG) desense --corner tt

# the tester procedure over all 32 cap codes on transistors, misses listed
sweep: setup
	signoff sim $(CONFIG) sweep --corner $(or $(CORNER),tt)
