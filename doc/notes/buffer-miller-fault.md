# Planted fault on the buffer's compensation

The planted fault on the buffer used to leave the output plate of its Miller capacitor on a net of its own. Once
every operating point became a 20 ms power-on transient, the uncompensated follower oscillated during that
transient, and the fault's buffer_pm run in the whole `signoff run signoff/goanna.toml` on a clean clone
(2026-12-24) ran past signoff's 30 minute limit, so the fault check failed without a figure.

The fault now keeps one of the four plates of `buffer_miller` (7.35 pF of 29.4 pF). That is a slip of the same
kind as C_hp of one unit. With it, `signoff sim signoff/goanna.toml buffer_pm` gives 39.4 deg at tt, 50.0 deg
(49.996) at slow and 17.3 deg at fast, so the row fails at tt and fast, and each run takes about a minute.
