# PYTHON TESTS
.PHONY: test
test:
	$(PYTHON) -m pytest tests
