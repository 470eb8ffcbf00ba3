# Ladder: no code near the counted rate at fast

## What was seen

The noise bench counts DOUT rises at the first code from 31 down whose estimate falls to 300 a second, and the wakeup_check_code row wants that estimate between 100 and 300 a second. At fast, code 31 already gave only 42 a second (threshold -2.70 mV), so the row failed there and the count of 11 against 42 failed wakeup_count too (CI run of commit 4c083a0).

## Cause

With WN one unit above the top tap, code 31 still left one unit of well difference, about 0.5 mV of threshold at fast, on top of the pair's systematic offset of about 2.1 mV there.

## Fix

WN is now tap 31 itself, with the unit that was below it moved above it (T32), so the string and the trim range are unchanged and code 31 puts WP on WN. Every threshold moves by one step towards VREF. The trim bench at slow and fast on the working tree gives a reset threshold of -8.25 and -12.35 mV with ranges of 7.32 / 6.70 and 10.86 / 10.12 mV (`signoff sim signoff/arcwake.toml trim`).
