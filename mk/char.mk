# Block tables for the model

CHAR_CORNERS := typical slow fast
CHAR_CODES_typical := --pu 16 --pd 14
CHAR_CODES_slow := --pu 24 --pd 22
CHAR_CODES_fast := --pu 9 --pd 9

.PHONY: char-tables $(addprefix char-tables-,$(CHAR_CORNERS))

# Regenerate the committed tables, one corner after the other
# The impedance codes are the hand-set codes that give 30 ohm at each corner.
char-tables: $(addprefix char-tables-,$(CHAR_CORNERS))

$(addprefix char-tables-,$(CHAR_CORNERS)): char-tables-%:
	CORNER=$* RUN=$(BUILD)/run/char-$* benches/model/characterise $(CHAR_CODES_$*) tests/cases/model/$*
