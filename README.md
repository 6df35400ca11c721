# kaycolumn readout

kaycolumn readout is an analog macro on SKY130 that reads one pixel column of a passive W-band
camera. It takes the Dicke-chopped output of the pixel's envelope detector, amplifies it by 20, 40 or
60 dB with gains set by resistor ratios alone, cancels its own offset with a slow gm-C servo, and hands
held samples to the array's shared ADC at 20 MHz. A 4-bit trim of the last cell and a Python procedure
(readout/trim.py) set the 60 dB gain to 1000.

Every gain and trim switch sits where no signal current flows, at an OTA input or in series with the
servo's current output, so the gains hold as resistor ratios over corners. The servo averages the
output before it compares, and its transconductance is scaled with the gain code, so the chopped signal
cannot bias it and the high-pass corner stays the same at every gain.

```
        +------------+   +------------+   +------------+   +--------------+
inp/inn |input_cell  |-->|gain_cell   |-->|trim_cell   |-->|output_stage  |--> outp/outn (held, 1 pF)
 5 kOhm |20 dB fixed |   |0 / 20 dB   |   |0 / 20 dB   |   |LVT follower, |
        |2 x ota_se  |   |ota_fd      |   |ota_fd, trim|   |switch        |
        +------------+   +-----^------+   +------------+   +------+-------+
                               | current into the selected tap    | follower outputs
                         +-----+----------------------------------+-------+
                         | offset_servo: averager -> gm1 -> C_int -> gm2 |
                         +-----------------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.95 V, -20 to 85 C |
| inp, inn | in | detector output, common mode vdd/2 |
| outp, outn | out | held samples on 1 pF a side, 0.8 Vpp differential full scale |
| clk | in | 20 MHz sampling clock, track while high |
| ibias | in | 10 uA into a diode-connected NMOS |
| gain0, gain1 | in | gain0 sets gain_cell to 20 dB, gain1 sets trim_cell to 20 dB |
| trim0 to trim3 | in | trim code, 0 = -4%, 15 = +4%, 8 is the untrimmed reference |
| boost | in | servo in fast-settle mode |

## Results

RESULTS_TABLE

## Using it

The project needs ngspice, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy, and the sign-off
command `signoff`, which runs the benches at the corners of signoff/readout.limits.toml and holds each
figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | simulates the whole chain at the typical corner and prints its 60 dB gain |
| `make test` | runs the unit tests and `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make settle` | the 220 us gain-change transient of the settle bench at tt (about an hour) |

Both `make` and `make test` install the Python packages they use. `bash .ci/run` is what CI runs.

## Where things are

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | one ngspice deck an analysis, named after the figures it prints |
| readout/ | the held-sample gain measurement, the trim search and the trim bench |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests of the measurements and the trim search, and the planted faults |
| doc/ | the design review table and the design notes |
