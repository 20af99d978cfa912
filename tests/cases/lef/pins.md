# Pin tables for the LEF test

### Pins of felt

| pin | direction | use | layer |
|---|---|---|---|
| VDDA | inout | power | met4 |
| VSS | inout | ground | met4 |
| VREF | input | analog | met2 |
| SNS_DRV | output | analog | met2 |
| SNS_IN | inout | analog | met3 |
| SEL | input | signal | met2 |
| CMP | output | signal | met2 |
| RST | input | signal | met2 |
| DLY1 | input | signal | met2 |
| DLY0 | input | signal | met2 |

### Pins of garbled

| pin | direction | use |
|---|---|---|
| VDDA | inout | power |
| VSS | in out | ground |

### Pins of nocolumns

| pin | layer | x, um |
|---|---|---|
| VDDA | met4 | ring |
