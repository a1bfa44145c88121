# Half the drive in the device study

## Failure

The first device study gave an inverter g_m of 0.241 mS per unit at typical, half of what the model's own operating point gives for g_mn + g_mp (0.483 mS). Its per-device g_m/I_D was also half.

## Cause

The copy of the inverter that is driven at AC had its drains held at the bias node through 0 V sources. That node is the self-biased inverter's own output, which is not held at AC, so the copy's current moved it by half the drive. The gate then saw half a volt and the drain moved against it, which halved g_m and understated C_in.

## Fix

A 1 F capacitor from the bias node to ground holds it at AC in `measure/device_study.py`, so the gate sees the full drive and the output is held. g_m doubled exactly, and g_m/2πC_in at typical rose from 10.9 to 15.1 GHz. The ratios between corners, and with them the conclusion that sizing alone can't hold the slow corners, did not change.
