# Comparator: slow recovery from saturation

## What was seen

The first comparator was a five-transistor stage (PMOS pair, NMOS mirror, output on the pair's drain DN) followed by a common-source NMOS on DN. Driven from 13.5 mV beyond the threshold by an input settling with tau = 200 us to 1.5 mV on the other side, it switched 135 us (DOUT rising) and 261 us (DOUT falling) after the input crossed the threshold at tt. The threshold came from a single downward ramp, which favours the rising edge by the comparator's lag (see comparator-delay-threshold.md). These runs were one-off decks outside the project, with the bias replaced by diode-connected units fed with 0.5 nA.

## Cause

DN swung almost from rail to rail (0.03 V to 0.87 V). Near the crossing the pair delivers only g_m times the overdrive, about 20 pA, so DN took hundreds of microseconds to come back to the point where the second stage trips. The 200 um wide pair also put its drain junctions on DN.

## Fix

- PMOS cascodes (MCP, MCN, W 25, L 0.5) with their gate on VSS and their bulk on their own source. They keep the pair's drain capacitance off LN and need no bias line.
- A clamp diode MLC (W 0.5, L 8, 1/40 of the mirror device in W/L) on LN. It holds LN within about 0.1 V above balance and sets the first-stage gain near 30 (28 at tt, 32 at ss, 22 at ff in a DC sweep).
- A second-stage device MG that loads LN lightly (lvt, W 0.5, L 2, 1 um^2) and still trips within 20 mV of the load's V_GS, so the clamp diode is not driven far into conduction at the trip point.

A first try on a W 4, L 8 load used a clamp of W 0.5, L 80 (four devices in series, 1/80). Its 40 um^2 of gate on LN made both edges slower (217 and 197 us at tt). With the load at W 10, L 4 the clamp needs only 4 um^2.

## Result

The delay bench gives, from the schematic, t_rise_us / t_fall_us = 92.6 / 84.0 at tt, 119.7 / 92.9 at slow and 80.7 / 82.3 at fast (`signoff sim signoff/arcwake.toml delay --corner X`). The rising edge at the slow corner is the worst. LN is still unclamped below balance, so on that edge the mirror device leaves triode first.
