# Model, its tests and its benches

MODEL_BUILD := $(BUILD)/model

.PHONY: model test-model model-bench logic-bench

# Build the model and the logic bench
model:
	cmake -S model -B $(MODEL_BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(MODEL_BUILD) -j2

# Run the unit tests
test-model: model
	ctest --test-dir $(MODEL_BUILD) --output-on-failure

test: test-model

# Run the benches by hand
model-bench: model
	CORNER=$(CORNER) benches/model/run_model

logic-bench: model
	benches/logic/run_logic
