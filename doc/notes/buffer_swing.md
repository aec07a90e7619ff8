# Buffer V_CE at full swing

## 1 Design

aq_buffer is a differential emitter follower, 5 mA a side. Each side has two npn13G2 Nx = 4 instances, and both sides' collectors share one 45 ohm rppd (0.45 V at 10 mA). Each tail is an npn13G2 Nx = 5 over 30 ohm, with a further 30 ohm rppd in its collector. The load is 100 ohm, dc-coupled and floating. The gain into 100 ohm is 0.83 (tia_loop, typical, schematic).

## 2 Results

study_buffer_swing drives the bases with a 1 GHz sine of 0.5 V peak about vdd - 0.55 V through 50 ohm a side, and prints the peak V_CE of each device group over two periods. The results on the schematic are given below.

| Corner | Followers | Tails | Least tail V_CE |
|---|---|---|---|
| typical | 1.16 V | 1.25 V | 0.58 V |
| slow_cold | 1.18 V | 1.05 V | 0.39 V |
| slow_hot | 1.08 V | 1.13 V | 0.48 V |
| fast_cold | 1.23 V | 1.38 V | 0.69 V |
| fast_hot | 1.13 V | 1.46 V | 0.79 V |

The followers stay well under the 1.6 V budget. The low-side follower cuts off once the differential output reaches 0.5 V (5 mA in 100 ohm), and its emitter is then held by the load and does not follow its base further down.

## 3 Failure: tail V_CE at fast_hot

Without the tail collector resistors the tails reached 1.60 V at fast_hot and 1.52 V at fast_cold. The high-side output rises with its base, and at high vdd and low V_BE the tail's collector sits highest. With the TIA's real output level at fast_hot (33 mV above vdd - 0.55 V) this passes 1.6 V. A 30 ohm rppd in each tail collector takes 0.15 V off the tail and leaves its current unchanged. The least tail V_CE, at slow_cold on the negative peak, is then 0.39 V.
