CARGO ?= cargo
IFCARD := target/release/ifcard
CORNER ?=
JOBS ?=

corner_args := $(if $(CORNER),--corner $(CORNER))
job_args := $(if $(JOBS),--jobs $(JOBS))

.PHONY: all cards lib check test sample signoff $(IFCARD)

all: cards lib

$(IFCARD):
	$(CARGO) build --release --locked

# MAIN FLOW
cards: $(IFCARD)
	$(IFCARD) run $(corner_args) $(job_args)

lib: $(IFCARD)
	$(IFCARD) liberty $(corner_args) $(job_args)

# TESTS
test:
	$(CARGO) test --release --locked

sample: $(IFCARD)
	$(IFCARD) run --out build/cards $(job_args)
	$(IFCARD) liberty --cards build/cards --out build/lib $(job_args)

signoff: $(IFCARD)
	signoff run signoff/sky130_hd.toml

check: test sample signoff
	@echo "signoff/pending:"; grep -v '^\s*#' signoff/pending
