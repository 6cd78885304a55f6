MODEL_SOURCE := model
MODEL_BUILD := build/model
MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -O2 -fPIC -std=c++17 -Wall -Wextra
MODEL_LANE := $(MODEL_BUILD)/libelectrolane_model.so $(MODEL_BUILD)/libelectrolane_model.a
MODEL_AMI := $(MODEL_BUILD)/electrolane_rx.so
MODEL_HEADERS := $(MODEL_SOURCE)/parameters.h $(MODEL_SOURCE)/lane_model.h

.PHONY: model model-clean

model: $(MODEL_LANE) $(MODEL_AMI)

$(MODEL_BUILD)/%.o: $(MODEL_SOURCE)/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/libelectrolane_model.so: $(MODEL_BUILD)/lane_model.o $(MODEL_BUILD)/parameters.o
	$(MODEL_CXX) -shared -o $@ $^

$(MODEL_BUILD)/libelectrolane_model.a: $(MODEL_BUILD)/lane_model.o $(MODEL_BUILD)/parameters.o
	rm -f $@
	ar rcs $@ $^

$(MODEL_AMI): $(MODEL_BUILD)/ami_rx.o $(MODEL_BUILD)/parameters.o
	$(MODEL_CXX) -shared -o $@ $^

model-clean:
	rm -rf $(MODEL_BUILD)
