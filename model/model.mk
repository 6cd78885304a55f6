MODEL_SOURCE := model
MODEL_BUILD := build/model
MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -O2 -fPIC -std=c++17 -Wall -Wextra
MODEL_LANE := $(MODEL_BUILD)/libelectrolane_model.so $(MODEL_BUILD)/libelectrolane_model.a
MODEL_AMI := $(MODEL_BUILD)/electrolane_rx.so
MODEL_HEADERS := $(MODEL_SOURCE)/parameters.h $(MODEL_SOURCE)/lane_model.h

MODEL_PACKAGE := build/package
MODEL_CORNERS := tt ss ff

.PHONY: model model-clean package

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
	$(MODEL_CXX) -shared -o $@ $^ -ldl

# PACKAGE
# The receiver finds a bare parameter file name beside its own library
package: $(MODEL_PACKAGE)/electrolane_rx.so $(MODEL_PACKAGE)/electrolane_rx.ami \
	$(patsubst %,$(MODEL_PACKAGE)/electrolane_%.params,$(MODEL_CORNERS))

$(MODEL_PACKAGE)/electrolane_rx.so: $(MODEL_AMI)
	@mkdir -p $(MODEL_PACKAGE)
	cp $< $@

$(MODEL_PACKAGE)/electrolane_rx.ami: $(MODEL_SOURCE)/electrolane_rx.ami
	@mkdir -p $(MODEL_PACKAGE)
	cp $< $@

$(MODEL_PACKAGE)/electrolane_%.params: $(MODEL_SOURCE)/corners/model_params_%.txt
	@mkdir -p $(MODEL_PACKAGE)
	cp $< $@

model-clean:
	rm -rf $(MODEL_BUILD)
