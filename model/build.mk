# LOOP MODEL
# The controller wrapper compiles against the Verilated timba_ctrl from rtl/build.mk. That fragment is read after
# this one, so its archive is named here for the prerequisites and its flags are expanded late.
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_LIB := build/lib/libtimba_model.a
MODEL_OBJECTS := $(patsubst model/%.cpp,build/model/%.o,$(MODEL_SOURCES))
MODEL_TOOLS := $(patsubst model/tools/%.cpp,build/bin/%,$(wildcard model/tools/*.cpp))
MODEL_TESTS := $(patsubst tests/model/%.cpp,build/bin/%,$(wildcard tests/model/test_*.cpp))
MODEL_FLAGS := -Imodel
MODEL_VERILATED := build/verilated/libtimba_ctrl.a
MODEL_LINK = $(MODEL_LIB) $(MODEL_VERILATED) $(VERILATED_LDLIBS)

TOOLS += $(MODEL_TOOLS)
UNIT_TESTS += $(MODEL_TESTS)

build/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -c -o $@ $<

build/model/controller.o: model/controller.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) $(VERILATED_CXXFLAGS) -c -o $@ $<

$(MODEL_LIB): $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(MODEL_TOOLS): build/bin/%: model/tools/%.cpp $(MODEL_LIB) $(MODEL_VERILATED) $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ $< $(MODEL_LINK)

$(MODEL_TESTS): build/bin/%: tests/model/%.cpp $(MODEL_LIB) $(MODEL_VERILATED) $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ $< $(MODEL_LINK)
