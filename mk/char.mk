# Block tables for the model

CHAR_CORNERS := typical slow fast

.PHONY: char-tables $(addprefix char-tables-,$(CHAR_CORNERS))

# Regenerate the committed tables, one corner after the other
# The driver's codes come from the logic's search on the transistor replica at that corner.
char-tables: $(addprefix char-tables-,$(CHAR_CORNERS))

$(addprefix char-tables-,$(CHAR_CORNERS)): char-tables-%:
	@mkdir -p $(BUILD)/run/char-$*
	tools/runfolder $* $(BUILD)/run/char-$*
	cd $(BUILD)/run/char-$* && SPICE_USERINIT_DIR=$$PWD PDK=ihp-sg13g2 $(CURDIR)/benches/zcal/calibrate > zcal_codes.txt
	CORNER=$* RUN=$(BUILD)/run/char-$* benches/model/characterise \
	  --pu $$(awk '$$1 == "pu_code" {print $$3}' $(BUILD)/run/char-$*/zcal_codes.txt) \
	  --pd $$(awk '$$1 == "pd_code" {print $$3}' $(BUILD)/run/char-$*/zcal_codes.txt) tests/cases/model/$*
