# The logic's search and the model bench's choice of band at ff

The model bench chooses each reference's band itself (`search_band` in `benches/pll.py`), comparing the band
frequencies at the preset level with the target plus half the median band step. The logic compares integer counts
over 256 reference cycles and keeps a trial when its count is 257 or less. At ff and 100 MHz the model bench picks
band 3 and the logic picks band 4, so the cold-lock run stopped when the loop closed on band 4, whose tuning curve
had not been measured. The bench then measured band 4's curve (about 30 CPU seconds) and ran again, and cold lock,
relock and the searches were all taken on band 4. At tt (band 9) and ss (band 13) both choose the same band.

The bandwidth and phase margin rows at 100 MHz are still computed at ff for band 3, a band that the hardware does
not lock, because the model bench's own rows were left as they are. Taking the band from the logic's counting rule
would make them agree.
