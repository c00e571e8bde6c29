# Fast sink short at high resistors and cold

The first grid run in both modes (`make crossings`, stopped once the fast pulses were in) showed the fast mode's sink margin under its 20% at four points: 9.7% at sf_rhigh_clow_cold_1v7, 10.3% at sf_rhigh_clow_cold_1v9, 15.6% at ss_rhigh_clow_cold_1v7 and 15.9% at ss_rhigh_clow_cold_1v9. The fast legs ask about 18.8 uA of stage 3's sink at 20 fC at every point, while the sink of 30 unit fingers gave 21.4 uA at sf_rhigh_clow_cold_1v7 against 31.2 uA at tt. The high-resistance corner lowers the beta multiplier's current, and the cold sf transistors lower it again, so the sink falls where the demand does not.

The fast sink now has 20 unit fingers (34 in all in the fast mode). The same pulse run gave 23.4% at sf_rhigh_clow_cold_1v7 and 30.2% at ss_rhigh_clow_cold_1v7 (`signoff sim benches/crossings.toml pulse --corner sf_rhigh_clow_cold_1v7,ss_rhigh_clow_cold_1v7 --at fast=1`). The four extra fingers cost 29 uW in the fast mode, which draws 1.385 mW at tt against the limit of 1.4 mW (power testbench at tt with `--at fast=1`). A class-AB output stage would keep the sink's current off the idle power, and was not tried.
