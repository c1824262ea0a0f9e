CARGO ?= cargo
IFCARD := target/release/ifcard
CORNER ?=
JOBS ?=
KIND ?= recovery
RELATED ?= 0.01

corner_args := $(if $(CORNER),--corner $(CORNER))
job_args := $(if $(JOBS),--jobs $(JOBS))

.PHONY: all cards lib check test sample compare search signoff $(IFCARD)

all: cards lib

$(IFCARD):
	$(CARGO) build --release --locked

# MAIN FLOW
cards: $(IFCARD)
	$(IFCARD) run $(corner_args) $(job_args)

lib: $(IFCARD)
	$(IFCARD) liberty $(corner_args) $(job_args)

# one constraint search on the fitted cards, for example: make search CORNER=tt_025C_1v80 KIND=removal RELATED=0.5
search: $(IFCARD)
	$(IFCARD) search --corner $(CORNER) --kind $(KIND) --related $(RELATED)

# TESTS
test:
	$(CARGO) test --release --locked
	$(CARGO) build --release --locked --examples

# every card, and the fixed sample of ifcard.toml (one corner of each cell, its constraint tables at
# the kit's related transitions) into views of its fragments and full-model records
sample: $(IFCARD)
	$(IFCARD) run --out build/cards $(job_args)
	$(IFCARD) liberty --sample --cards build/cards --out build/lib $(job_args)

# every committed fragment against the records committed beside it, its digests and its sample
# views, then the fresh views against the committed ones and against their fresh full-model runs
compare: $(IFCARD)
	$(IFCARD) compare
	$(IFCARD) compare --sample --lib build/lib

signoff: $(IFCARD)
	signoff run signoff/sky130_hd.toml

check: test sample compare signoff
	@echo "signoff/pending:"; grep -v '^\s*#' signoff/pending
