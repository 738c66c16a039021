# Sizing tables

TABLES_DIR ?= build/tables

.PHONY: tables
tables:
	python3 benches/tables.py $(TABLES_DIR)
