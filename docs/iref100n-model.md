# iref100n: symbol and Verilog-A model

A system that uses iref100n places its xschem symbol and, at the system
level, simulates its Verilog-A model in place of the 171 unit transistors of
its schematic. Both are generated and committed in views/iref100n/.

## Symbol

`ditsize symbol specs/iref100n.toml` reads the ports of `.subckt iref100n`
in the LVS netlist and writes iref100n.sym with them in that order.

| pin | direction | edge |
|---|---|---|
| VDD | inout | top |
| VSS | inout | bottom |
| IOUT | out | right; sinks Iref |

An instance netlists to `x1 VDD VSS IOUT iref100n`. The symbol carries a
comment as `spice_sym_def`, so xschem does not write an empty subcircuit
for the missing schematic, and the testbench includes
views/iref100n/iref100n.spice for the real one.

tests/symbol.rs is the symbol in use. It netlists
tests/cases/iref100n_tb.sch (the symbol, VDD at 1.8 V, IOUT held at
0.9 V) with xschem in batch mode, runs that netlist in ngspice with the
schematic netlist and the kit's models at tt, 27 °C, and holds Iref within
0.5 % of `signoff sim signoff/iref100n.toml op --schematic --corner tt`.
Both read 100.0230 nA (`cargo test --release --test symbol -- --nocapture`).

## Model

The model is fitted at tt to signoff's C extraction of the top cell
(`make characterise`, which runs `signoff extract signoff/iref100n.toml
iref100n` and then `ditsize characterise specs/iref100n.toml --netlist
build/iref100n/characterise/iref100n_c.spice`). One ngspice deck sweeps
temperature over the tc bench's 11 points from −40 to 85 °C at each of 5
supplies from 1.62 to 1.98 V with IOUT held at 0.9 V, then V(IOUT) from 0
to 1.8 V and VDD over the line bench's 19 points at 27 °C.

- Iref and Idd are polynomials in t = (T − 22.5)/62.5 and
  v = (VDD − 1.8)/0.18. The order is the lowest (by total order, then by
  order in VDD) whose largest relative residual over the 55 points is
  within 2e-5. A looser fit would move the line sensitivity, which spans
  only about 6e-4 of Iref over the supply range.
- Iref is multiplied by tanh(V(IOUT)/KNEE) · (1 + SLOPE · (V(IOUT) − 0.9)).
  SLOPE comes from a straight line through 0.6..1.5 V, and KNEE from a
  least-squares search below 0.6 V.
- Outside the fitted box, T and VDD are held at the box's edge. Below a
  supply of about 1.2 V a tanh step switches both currents off, so a supply
  ramp starts from zero. That step is not fitted, and the model has no
  start-up dynamics, capacitance, noise, corners or mismatch.

| figure | order in T | order in VDD | largest residual |
|---|---|---|---|
| Iref | 6 | 1 | 1.61e-5 |
| Idd | 6 | 2 | 1.21e-5 |

KNEE is 47.3 mV and SLOPE 1.64e-4 /V. The extraction's output
characteristic sits slightly below the tanh between 0.1 and 0.3 V (0.9840
against 0.9874 of Iref(0.9 V) at 0.12 V, build/iref100n/characterise/fit.md).

## Check

`make model-check` compiles the model with openvaf, runs the same deck on
the model and on the extracted netlist, and holds them together. It then
holds the model's box TC and line sensitivity at tt against the figures of
the last whole sign-off run (build/signoff/iref100n/spec/values.csv).

| point | model (nA) | extracted (nA) | difference |
|---|---|---|---|
| Iref, −40 °C, 1.62 V | 102.0125 | 102.0108 | +0.002 % |
| Iref, −40 °C, 1.98 V | 102.1012 | 102.0998 | +0.001 % |
| Iref, 85 °C, 1.62 V | 102.2381 | 102.2376 | +0.001 % |
| Iref, 85 °C, 1.98 V | 102.2896 | 102.2891 | +0.000 % |
| Iref, 22.5 °C, 1.8 V | 99.9360 | 99.9369 | −0.001 % |
| Idd, −40 °C, 1.62 V | 429.3056 | 429.3028 | +0.001 % |
| Idd, −40 °C, 1.98 V | 461.4163 | 461.4187 | −0.001 % |
| Idd, 85 °C, 1.62 V | 430.5364 | 430.5379 | −0.000 % |
| Idd, 85 °C, 1.98 V | 454.8832 | 454.8822 | +0.000 % |
| Idd, 22.5 °C, 1.8 V | 433.1384 | 433.1385 | −0.000 % |
| Iref, V(IOUT) = 0.3 V, 27 °C, 1.8 V | 100.0117 | 100.0001 | +0.012 % |

| figure at tt | model | signoff | limit |
|---|---|---|---|
| box TC (ppm/°C) | 195.42 | 195.37 | 10 % |
| line sensitivity (%/V) | 0.1669 | 0.1673 | 10 % |

The points are held within 2 %. Four of the five box points are points of
the fit, so they mostly test the writer and the compiler. The figures at
27 °C and the 0.3 V point lie off the grid. A comment in
tests/characterise.rs works one point, 85 °C and 1.98 V, from the printed
coefficients, and the test holds the committed model to it.
