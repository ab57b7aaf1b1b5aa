"""Digital (Icarus) sign-off of PAL chains: structural netlists, SDF and setup/hold limits from the Liberty, testbench."""
