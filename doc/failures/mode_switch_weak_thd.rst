Small mode switches in the signal path cost THD at ss_cold
==========================================================

Seen in the second-order tone at ss_cold (``signoff sim`` of tone, extracted first
integrator): THD read -47.3 dB and the tone error 0.79 %, against -80.6 dB and 0.25 % before
the mode was added, with odd harmonics leading. The third-order tone read -49.4 dB there.

Cause. The series switches of INT2's mode units (I2 and F2 in second-order mode, A3 and J3
in third-order mode) and the section's Q0 and Q1 switches were ``tg_small`` (lvt NMOS 1 um,
PMOS 2 um). At 1.7 V and -40 C both devices run near threshold at the signal peaks. The
same run with the I2 and F2 switches replaced by wires read -80.5 dB; with only one of them
replaced it read -54.3 dB (I2) and -51.2 dB (F2). Removing the section, or putting back the
previous phase generator, left -47.4 dB.

Fix. Every switch that passes the signal is a ``tg_sig``, and ``tg_small`` only holds a
plate or an output at vcm. The second-order tone at ss_cold then read -79.7 dB and 0.25 %,
and the third-order tone -82.6 dB and 0.25 %.
