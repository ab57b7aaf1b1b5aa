# our Liberty in each ORFS corner, every block (read by config.mk and flow/Makefile; override
# on the make command line). Slow and fast are picked by the Liberty values, not by name, at
# the block's clock (10 MHz, transition = the sine's 10-90 % time) and fanout 1: SLOW is the
# file with the largest clock-to-output delay + setup (it bounds the max/setup checks), FAST
# the one with the smallest delay - hold, the least hold room (it bounds the min/hold checks).
# tests/test_block_constraints.py recomputes both over every Liberty corner. PAL's slow side
# is cold (ss -40 C has the largest delay); for hold the fast side is hot (ff 125 C has by far
# the largest hold requirement; ff -40 C's delay is smaller, but by far less than that).
ACORN_LIB_TYP  ?= $(ACORN_ROOT)/liberty/acorn_pal_tt_1p20V_27C.lib
ACORN_LIB_SLOW ?= $(ACORN_ROOT)/liberty/acorn_pal_ss_1p20V_m40C.lib
ACORN_LIB_FAST ?= $(ACORN_ROOT)/liberty/acorn_pal_ff_1p20V_125C.lib
