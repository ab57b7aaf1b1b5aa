"""Sign-off wrappers around the kit's DRC, LVS and extraction (run as `python -m signoff.<name>`)."""
