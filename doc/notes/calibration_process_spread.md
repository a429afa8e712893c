# Calibration missed on parts off the corner line

The corner tables (five process bins from the ss, tt and ff sweeps) read the test parts of benches/population.py at up to 70.9 mV fine (tt MOS with res_wcs) and 51.7 mV (a global draw), schematic, because a part off the ss-tt-ff line was read through the wrong code at the wrong temperature. The tables are now fitted over a training population of anchors and global draws in eight codes, the calibration search measures the distance across the code curves, each bin carries a parabola of V against M, and the temperature estimate is interpolated between bins. `python3 benches/population.py` then read the same parts within the specification's limits in the runs of that time; the present tables, on the process coordinate, are described in the calibration description, and their figures are given there (section 8).
