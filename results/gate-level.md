# make gate-level

Command: `signoff sim signoff/pestac.toml gate_level --corner tt -j 1 --out build/sim/gate-level`, on 0be3e73-dirty, exit status 0.

## Printed

```
gate_level tt: charge_width_error_ps=-16.12, aperture_centre_ps=-16.5, code_errors=0
row gate_level_charge_width, met: -16.12 ps (at least -20, at most 20) at tt
row gate_level_aperture, met: -16.5 ps (at least -20, at most 20) at tt
row gate_level_codes, met: 0 (at most 0) at tt
Not a sign-off. Configured netlists; runs in build/sim/gate-level/spec
```

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CHARGE width minus EVENT-to-STOP delay of the routed logic, worst of both stages and three corners | at least -20, at most 20 | -16.12 | ps | tt | -16.12 | -16.12 | met |
| centre of the stop flip-flops' aperture after the falling STOP, worst of the slow and fast corners | at least -20, at most 20 | -16.5 | ps | tt | -16.5 | -16.5 | met |
| photons 0.05 to 0.3 ns before and 0.1 to 0.3 ns after a falling STOP, and seven delays over the range, that miss their codes | at most 0 | 0 |  | tt | 0 | 0 | met |

## Values

```
row,where,value,unit,netlist
gate_level_charge_width,tt,-16.12,ps,configured
gate_level_aperture,tt,-16.5,ps,configured
gate_level_codes,tt,0.0,,configured
```
