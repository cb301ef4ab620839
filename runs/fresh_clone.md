# The two commands from a fresh clone (design review R17)

`make convert` and `make test` make the project's venv (build/venv, from
requirements.txt, by /usr/bin/python3 -m venv), the logic (build/tapir_sar.vvp) and the
DAC core's layout (build/gds/tapir_cdac.gds) themselves; PDK_ROOT and FLOW_HOME default
to the machine's (/opt/pdk, /opt/orfs/flow). Each run below is a `git clone` into
another folder, then the command in an environment with an empty HOME and no venv on
PATH (the machine's tools are in /usr/local/bin; /usr/bin/python3 has no gdstk,
pytest or matplotlib):

    env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin TERM=dumb TMPDIR=/tmp make convert

## 2026-12-22 22:04 UTC, commit 6140432 (before the LTOP and top-plate reset repair)

- `make convert`: built the logic, the venv (pip installed gdstk 1.0.2, matplotlib
  3.11.2, numpy 2.5.5, pytest 9.2.0) and the layout in about 13 s, then ran `signoff
  sim signoff/tapir.toml convert --corner tt` on the extracted DAC core. Codes at tt:
  20, 164, 307, 450, 593, 737, 880, 1003 against ideal 20, 163, 307, 450, 593, 737,
  880, 1003 (err_lsb 1, idd_ua 278.62); at 200 kS/s err_lsb 1. Exit 0, 152 s.
- `make test` (another clone, same environment): logic, venv, pytest (96 passed) and
  layout done 13 s after the start, then `signoff run signoff/cdac.toml` started (its
  DRC, LVS and extraction passed); stopped there, 22 s in. The whole `make test` is
  what .ci/run calls (below and in the README's CI figures).

## 2026-12-22 23:44 UTC, commit bba79d7 (with TOPR and the new LTOP reset)

- `make convert` (clone in /tmp, the environment above): built the logic, the venv
  (gdstk 1.0.2, matplotlib 3.11.2, numpy 2.5.5, pytest 9.2.0) and the layout (13 x 12
  units, Cb W = 4.100 um), then `signoff sim signoff/tapir.toml convert --corner tt` on
  the extracted DAC core. Codes at tt: 20, 164, 307, 450, 594, 737, 880, 1003 against
  ideal 20, 163, 307, 450, 593, 737, 880, 1003 (err_lsb 1, idd_ua 278.63); at 200 kS/s
  every code ideal (err_lsb 0). Exit 0, 129 s.
- `make test`: .ci/run from a fresh clone of commit a650bae (another folder, ../shared
  beside it, empty HOME, PATH /usr/local/bin:/usr/bin:/bin) made the venv, the logic
  and the layout and ran pytest (104 passed) and `signoff run` on both configurations:
  SIGNOFF PASS on each, 809 s (README, Speed).
