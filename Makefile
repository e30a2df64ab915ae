# Build, unit tests and sign-off of the write-direction DQ slice.

CXX      ?= g++
CXXFLAGS ?= -O2 -g -std=c++17 -Wall -Wextra -Wshadow
BIN      := build/bin
OBJ      := build/obj

PROGRAMS :=
TESTS    :=

# BLOCK FRAGMENTS
include $(wildcard */build.mk)

.PHONY: all unit test lane signoff clean crossed
all: $(PROGRAMS)

unit: $(TESTS)
	@set -e; for t in $(TESTS); do echo "== $$t"; ./$$t; done

clean:
	rm -rf build

# README TEST COMMAND: unit tests, then every configuration in signoff/, whole
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

test: all unit
	@set -e; status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

lane: all
	signoff sim signoff/wphy.toml lane --corner tt

# CROSSED CORNERS, OUTSIDE CI: every deck bench at the four crossings of the specification's ranges
crossed: all
	bash benches/crossed/run.sh build/crossed
