OCVOLT = bin/ocvolt
SAMPLE_BUILDS = sample sample-tt
CHECK_STAGES = test sample sample-tt check-grids check-variants check-leakage check-mapping check-pending signoff signoff-tt

.PHONY: all sample sample-tt check stages test check-grids check-variants check-leakage check-mapping check-pending \
	signoff signoff-tt corners kit-medians claims grids clean

all: sample sample-tt

sample:
	$(OCVOLT) build sample

sample-tt:
	$(OCVOLT) build sample-tt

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
	@status=0; for build in $(SAMPLE_BUILDS); do $(OCVOLT) -build $$build check variants || status=1; done; exit $$status

check-leakage:
	@status=0; for build in $(SAMPLE_BUILDS); do $(OCVOLT) -build $$build check leakage || status=1; done; exit $$status

check-mapping:
	@status=0; for build in $(SAMPLE_BUILDS); do $(OCVOLT) -build $$build check mapping || status=1; done; exit $$status

check-pending:
	$(OCVOLT) check pending

signoff:
	signoff run signoff/sample.toml

signoff-tt:
	signoff run signoff/sample-tt.toml

# every cell at the three sample corners in every flavour, with the variants derived afresh; run
# before a change to decks/ or to the characterisation code lands
corners:
	$(OCVOLT) build corners
	$(OCVOLT) -build corners check variants
	$(OCVOLT) -build corners check leakage
	$(OCVOLT) -build corners check mapping
	signoff run signoff/corners.toml

# the kit medians of the corners build at every corner, the left-out ones too, with the kit library
# written and listed everywhere; signoff/kit_left_out takes its figures from this run. The run's
# verdict fails where a median misses, which is what it measures, so the libraries of the corners
# build are written again whatever it says, and the target fails only where a listed corner has no
# median.
kit-medians:
	printf '' > build/corners/no_pending
	$(OCVOLT) -build corners liberty -flavours kit -pending build/corners/no_pending
	sed 's|^lib = \["build/corners/lib/\([A-Za-z0-9_]*\)/ocvolt_hd_lvt__|lib = ["build/corners/lib/\1/ocvolt_hd_kit__\1.lib", "build/corners/lib/\1/ocvolt_hd_lvt__|' \
		signoff/corners.toml > build/kit-medians.toml
	-signoff run build/kit-medians.toml --only reference -v
	$(OCVOLT) -build corners liberty
	@status=0; for corner in $$(sed -e 's/#.*//' signoff/kit_left_out | awk 'NF {print $$1}'); do \
		grep -q "kit_median_error_$${corner}_extracted_pct" build/signoff/kit-medians/report.json \
			|| { echo "kit-medians: no kit median at $$corner"; status=1; }; \
	done; exit $$status

# the grids of the cells of every build, refined again from the kit's index
grids:
	$(OCVOLT) characterise -regrid

# the committed claims of the variants, renewed from the corners build
claims:
	cp build/corners/variants/*.tcl variants/

clean:
	rm -rf build
