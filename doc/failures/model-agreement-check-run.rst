Model against the ten-cycle transistor run
==========================================

The model was started from the transistor runs' own start at tt (band 11, code 4, the aimed 0.3612 V and the fitted curve scaled to the ring inside the loop, the reference 100 ps early) and compared cycle by cycle (model bench with --loop, run model-tt). Its phase error falls from 100.0 to 51.8 ps over the ten cycles, and the settling run's from 105.2 to 49.1 ps, which is 5.0% of the peak apart. The all-transistor run instead grows from 104.0 to 167.2 ps over the first five cycles and is still at 126.4 ps after ten, with the right count in every cycle and +39 fC of pump charge. The largest difference, 50.7% of the transistor response's peak, misses the 20% row.

The growth is a frequency about 0.4% low in the first cycles of the all-transistor run, although the open-loop run at the same vctrl read -4 ppm. The settling run shares the pump, detector and filter on transistors and does not show it, so the difference lies in the ring and divider on transistors once the pump runs, or in the start state of the all-transistor run, and not in the fitted loop gain, which the model's bandwidth and peaking depend on. The cause is not yet found.
