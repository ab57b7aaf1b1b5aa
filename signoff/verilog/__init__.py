"""Digital (Icarus) sign-off of PAL chains: structural netlists, SDF from the Liberty, testbench."""
