# haisnap build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF ?= signoff
CONFIG := signoff/haisnap.toml

.PHONY: all build check test clean

all: build

build:

check:

# Run the whole sign-off
test: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
