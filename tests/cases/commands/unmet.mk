# A rule that builds part of what it is named for and says the rest is not built
# (tests/test_commands.py: such a command must be named in UNMET.md).
.PHONY: partial
partial:
	@echo "partial: the rest is not built (UNMET.md)" >&2; exit 2
