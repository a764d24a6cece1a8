# Closing the noise row at fast

The noise row (at most 18 uVrms over 100 Hz to 5 kHz at 50 C, from `.noise`) missed at the fast corner in the
first circuit. Each attempt below names the run behind its figures, all at fast (ff, 1.32 V, 50 C, bcs passives).

| Attempt | What changed | Core | Buffer | Gain | Loop | Total (uVrms) | Run |
|---|---|---|---|---|---|---|---|
| 1 | first circuit, f_low 109.6 Hz at fast | 17.61 | 9.14 | 4.47 | 0.30 | 20.36 | `signoff sim signoff/goanna.toml noise --corner fast`, schematic, 2026-12-24 |
| 2 | mirror units with a flat copy error, Rref of five segments, f_low 96.7 Hz at fast | 16.52 | 9.14 | 4.43 | 0.25 | 19.41 | scratch configuration, schematic, 2026-12-24 |
| 3 | buffer input pair on NMOS, f_low 93.6 Hz at fast | 16.45 | 4.04 | 4.42 | 0.22 | 17.53 | whole `signoff run signoff/goanna.toml`, extracted core, 2026-12-24 |

- Attempt 2 removed most of the transistor corner's share of the f_low spread
  (`doc/notes/bias-copy-corner-term.md`), which let f_low move down while the case with wcs passives at 50 C
  stays above 66 Hz (67.4 Hz at ss and 1.08 V).
- Attempt 3 took the buffer from 9.14 to 4.04 uVrms. Its old PMOS pair put 266 pA of gross gate current on X,
  whose shot noise the 80 MOhm node turned into voltage (`doc/notes/buffer-gate-noise.md`).

The row is met at every process corner and at every 50 C crossing (`doc/crossings.md`), with 0.47 uVrms to
spare at fast. The core's share is set by the pair's channel noise, 1.85 times a resistor's, and grows as the
square root of f_low over C_hp, so f_low cannot move up much without giving that margin back.
