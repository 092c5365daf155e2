# Corner crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside
CI, by `make crossings SIMFLAGS="-j 4"` on 2026-12-23 at commit 4f211d6 (schematic leaves). The printed
figures are in results/crossings.txt. The crossings are ss at 70 C (passives wcs), ff at 0 C (passives
bcs), ss at 0 C with bcs passives, ff at 70 C with wcs passives, sf and fs at 27 C, and fast_hot at the
lowest drive, -20 dBm available. ss at 0 C and ff at 70 C with their own passives are CI's corners.

| block | bench | crossing | figure | result |
|---|---|---|---|---|
| crobis_core | vcr | ss_hot | 74.7 / 74.7 % (band 0 / 1) | met (row vcr, 65 %) |
| crobis_core | vcr | ff_cold | 79.3 / 79.3 % | met |
| crobis_core | vcr | ss_passive_bcs | 73.5 / 73.6 % | met |
| crobis_core | vcr | ff_passive_wcs | 78.8 / 78.9 % | met |
| crobis_core | vcr | sf | 55.5 / 55.5 % | **missed**: the limiter clamps VDC near 0.64 V (lim_dc below) |
| crobis_core | vcr | fs | 76.9 / 76.9 % | met |
| crobis_bank | bank | every crossing | q_min 1.1 to 29.7 | missed, as at CI's corners (row bank_q, the first design's rail) |
| crobis_lim | lim_dc | ss_hot | onset 1.157 V | met (row lim_onset, 0.95 V) |
| crobis_lim | lim_dc | ff_cold | onset 0.913 V, 3.7 mA at 1.0 V | **missed** |
| crobis_lim | lim_dc | ss_passive_bcs | onset 1.041 V | met |
| crobis_lim | lim_dc | ff_passive_wcs | onset 1.019 V | met |
| crobis_lim | lim_dc | sf | onset 0.642 V, 2.8 mA at 1.0 V | **missed** |
| crobis_lim | lim_dc | fs | no 1 uA crossing between 0.5 and 1.4 V | **not measured** (the deck's measures found nothing) |
| crobis_por | pgood | ss_hot | rise 0.609 V, hysteresis 106 mV, release lag 0.219 V | rise and hysteresis met; release lag missed as at CI's corners (R18) |
| crobis_por | pgood | ff_cold | rise 0.620 V, hysteresis 94 mV, lag 0.241 V | as ss_hot |
| crobis_por | pgood | ss_passive_bcs | rise 0.635 V, hysteresis 110 mV, lag 0.321 V | as ss_hot |
| crobis_por | pgood | ff_passive_wcs | rise 0.628 V, hysteresis 94 mV, lag 0.187 V | as ss_hot |
| crobis_por | pgood | sf | rise 0.438 V, early_v 0.439 V | **missed** (rows pgood_rise and pgood_early, 0.52 V) |
| crobis_por | pgood | fs | no release in the first decay | **not measured** (the deck's measure t_rel found nothing) |
| whole macro | start, -20 dBm available | fast_hot | final VDC 0.7 mV (band 0), 40 mV (band 1); PGOOD never asserted | the macro does not power up at the bottom of the input range; no row asks for it, and PGOOD correctly stays low |

The sf crossing breaks both blocks whose thresholds are built from an NMOS term against a PMOS term: the
limiter's two stacks and the detector's trip (R5, R9). fs leaves the limiter and the detector without a
measurable figure. These cases are listed in signoff/pending (key crossings) until the blocks are mended.
