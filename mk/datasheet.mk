.PHONY: results-table test-datasheet

RESULTS_RUN ?= 64fcb87

# the datasheet's results table from the kept values.csv of a CI run
results-table:
	$(PYTHON) doc/results_table.py doc/results/values_$(RESULTS_RUN).csv "CI on commit $(RESULTS_RUN)" \
		-o doc/results_table.rst

test-datasheet:
	$(PYTHON) -m pytest -q tests/test_results_table.py
