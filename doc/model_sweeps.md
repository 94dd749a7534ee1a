# Model sweeps

These runs use the real-number model (model/noodice_model.sv) at the typical process. At each point the model bench measures the block figures on the schematic blocks at that supply or temperature, runs the model with them and also runs the short transistor read of the far word, so every model figure has a transistor figure beside it. They were made with `make sweeps` and `make march` on the netlists of commit caad0a3, outside CI. The data are in doc/data/sweep_supply.csv and doc/data/sweep_temperature.csv.

## Access against supply

tt process, 27 C. Access is CLK to the slowest DOUT bit valid at the far word.

| VPWR (V) | Model, fast (ns) | Model, margin (ns) | Transistors, fast (ns) | Model error (%) |
|---|---|---|---|---|
| 1.62 | 2.523 | 3.934 | 2.575 | 2.03 |
| 1.71 | 2.241 | 3.520 | 2.288 | 2.04 |
| 1.80 | 2.024 | 3.199 | 2.063 | 1.89 |
| 1.89 | 1.849 | 2.940 | 1.882 | 1.73 |
| 1.98 | 1.711 | 2.726 | 1.742 | 1.76 |

## Access against temperature

tt process, 1.8 V.

| Temperature (C) | Model, fast (ns) | Model, margin (ns) | Transistors, fast (ns) | Model error (%) |
|---|---|---|---|---|
| -40 | 2.008 | 3.099 | 2.038 | 1.46 |
| 0 | 2.013 | 3.165 | 2.049 | 1.73 |
| 27 | 2.024 | 3.199 | 2.063 | 1.89 |
| 85 | 2.038 | 3.263 | 2.086 | 2.29 |
| 125 | 2.049 | 3.310 | 2.104 | 2.61 |

Supply moves the fast access by 0.81 ns over the range and temperature by only 0.04 ns. We take this to be the fall of mobility with temperature and the fall of threshold nearly cancelling at 1.8 V, which no run here separates. The margin read stays 1.0 to 1.4 ns behind the fast one at every point. The model reads about 2% fast at every point, which is the gap between the block deck, with four real cells and device loads for the rest of the array, and the top with the far array variant.

![Read access against supply and temperature](datasheet_sweeps.png)

## March C-

`make march` runs March C- over all 64 words of the model with the block figures of tt (model/params_tt.txt), once in fast mode and once in margin mode, with a solid background (0000) and an alternating one (0101). Each run makes 640 reads, and both read 0 errors.

The model's March only shows that the access sequence, the addressing and the write timing hold together at tt. It cannot find a cell or decoder fault, because the model has none.
