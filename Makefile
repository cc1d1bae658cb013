OCVOLT = bin/ocvolt
CHECK_STAGES = test sample check-grids check-variants check-leakage check-mapping check-pending signoff

.PHONY: all sample check stages test check-grids check-variants check-leakage check-mapping check-pending signoff claims grids clean

all: sample

sample:
	$(OCVOLT) sample

# stages run in this order and stop at the first failure
check:
	@for stage in $(CHECK_STAGES); do $(MAKE) --no-print-directory $$stage || exit 1; done

stages:
	@echo $(CHECK_STAGES)

test:
	tclsh tests/all.tcl

check-grids:
	$(OCVOLT) check grids

check-variants:
	$(OCVOLT) check variants

check-leakage:
	$(OCVOLT) check leakage

check-mapping:
	$(OCVOLT) check mapping

check-pending:
	$(OCVOLT) check pending

signoff:
	signoff run signoff/sample.toml

# the grid of every cell described under cells/, refined again from the kit's index
GRID_CELLS = $(basename $(notdir $(wildcard cells/*.tcl)))

grids:
	$(OCVOLT) extract $(GRID_CELLS)
	$(OCVOLT) characterise -regrid $(GRID_CELLS)

# the committed claims of the variants, renewed from the last run
claims:
	cp build/variants/*.tcl variants/

clean:
	rm -rf build
