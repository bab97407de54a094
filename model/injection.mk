# injection on avdd from 1 to 400 MHz: block decks, model fit, transistor points, doc/injection.md and .png
.PHONY: injection

injection: netlists venv
	$(PYTHON) model/injection.py
