# Cutoff over mismatch, attempt 3

## Change

The core's cascodes were given saturation margin at ss, the ladder MIM was centred on the window, the pairs were degenerated for distortion (their transconductance then follows the bias resistor more closely), and node1 was replaced by its Magic extraction. No device was resized for matching beyond attempt 2.

## Result

| Corner | Sigma | Band, mean and 3 sigma (MHz) |
|---|---|---|
| tt | 2.0% | 3.58 to 4.04 |
| ss | 3.1% | 2.73 to 3.29 |
| ff | 1.5% | 4.51 to 4.93 |
| ss_hot | 1.69% | 2.87 to 3.17 |
| ff_cold | 2.60% | 4.51 to 5.27 |

30 fixed-seed samples at each of the five locked corners, node1 extracted. The band leaves the window at ss, ss_hot and ff_cold.

## Why the row is out of reach

The kit's resistor and capacitor corners alone span 1.66 of the window's 1.667, so only the device corners leave room for mismatch: about 0.47% of cutoff sigma at ss_hot and ff_cold, and less at ss, whose mean sits lower. The largest shares are M1 against M2 of the bias core, the tail-line diode and the pair tails. Each would need four to ten times less mismatch, which means sixteen to a hundred times their area at the unit current density that the pairs' tracking of the core needs, and the block has no trim.

## Run

`signoff sim signoff/lpf3.toml ac --corner tt,ss,ff,ss_hot,ff_cold --samples 30 -j 6 --out build/mc`
