# Wake crossings

The wake bench at five crossings of process, supply, temperature and passives
that the locked corners leave out, with the project's wake rows. It runs
outside CI:

    signoff run studies/wake_crossings/crossings.toml --only spec -v -j 6

Run of 2026-12-23 (the design of this commit's wake bench):

| crossing | start-up, regular (ns) | start-up, fast end and short sleeps (ns) | stress (V) | discharge (%) |
|---|---|---|---|---|
| ss_wcs_wcs_1.32_m40 | 399.95 (code 1 unsettled, 1.49 %) | 110.1 | 1.953 | 96.9 |
| ff_wcs_wcs_1.08_85 | 60.0 | 63.3 | 1.523 | 94.9 |
| ff_bcs_bcs_1.08_85 | 44.9 | 87.5 | 1.633 | 96.8 |
| ss_bcs_bcs_1.08_85 | 399.95 (code 2 unsettled, 1.90 %) | 75.6 | 1.561 | 95.7 |
| ff_wcs_wcs_1.32_m40 | 399.95 (code 0 unsettled, 1.28 %) | 62.2 | 2.429 | 97.1 |
| tt | 64.1 | 66.4 | 1.644 | 96.9 |

Each "unsettled" wake is one whose envelope carries the amplitude ripple that
docs/vco.md describes at fast, so its reference fails the 1 % test and the
record length is printed. The cases stand in `signoff/pending` as
`plutile:crossings:wake`.
