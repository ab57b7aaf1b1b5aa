# refs: copy the shared reference papers (all files in $(SHARED)/refs, INDEX.md too)
# into docs/refs/ by command. docs/refs/ is git-ignored except its README.md.
# Included by the top Makefile; override the shared folder with `make refs SHARED=/path`.

SHARED ?= ../shared
REFS_SRC := $(SHARED)/refs
REFS_DST := docs/refs

.PHONY: refs
refs:
	@if [ ! -d "$(REFS_SRC)" ]; then \
	  echo "refs: $(REFS_SRC) not found: no shared refs folder (set SHARED=/path/to/shared)" >&2; \
	  exit 1; \
	fi
	@if [ -z "$$(ls -A "$(REFS_SRC)")" ]; then \
	  echo "refs: $(REFS_SRC) is empty" >&2; exit 1; \
	fi
	mkdir -p $(REFS_DST)
	cp -pR "$(REFS_SRC)"/. $(REFS_DST)/
	@echo "refs: copied $$(ls -A "$(REFS_SRC)" | wc -l) files from $(REFS_SRC) to $(REFS_DST)/"
