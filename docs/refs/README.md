# docs/refs

Reference material (the PAL paper, Oklobdzija 1997, and others, with `INDEX.md`)
copied verbatim from the project's shared folder, `shared/refs/`, by `make refs`
(`mk/refs.mk`; `make refs SHARED=/path/to/shared` when it is not at `../shared`).
The copies are git-ignored: only this README is committed. Do not edit the copies;
change the shared originals and run `make refs` again.
