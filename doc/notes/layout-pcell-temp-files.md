# Layout: two builds of the core at once broke the kit's PCell library

2026-12-22, `signoff run signoff/kosdip_core.toml` with two layout faults.

- Seen: with the faults layout_tap_a and trim_gates_swapped, both built by `make gds` in their
  own copies of the project at the same time, both builds stopped while klayout loaded the kit's
  PCells: "module 'sg13g2_pycell_lib.ihp.via_stack_code' has no attribute 'via_stack'". The
  faults check gave an error, 0 of 2. Each fault alone had built before.
- Cause: the kit's PCell library (sg13g2_pycell_lib/__init__.py) preprocesses some of its
  modules into `<module>_pre.py` in the system temporary folder, imports that file and deletes
  it. The name is fixed, so two builds at once write, read and delete the same file.
- Fix: `make gds` gives layout/core.py a temporary folder of its own under the project's build
  folder (TMPDIR=build/tmp), so every copy of the project builds with its own files.
- Run: `signoff run signoff/kosdip_core.toml`, whose faults check builds both faults at once.
