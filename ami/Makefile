CXX ?= g++
CXXFLAGS ?= -O2 -Wall -Wextra
TARGET = elam_rx.so

$(TARGET): elam_rx.cpp
	$(CXX) $(CXXFLAGS) -shared -fPIC -o $@ $<

clean:
	rm -f $(TARGET)

.PHONY: clean
