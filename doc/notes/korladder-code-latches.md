# Code latches with DVDD absent

The first powerdown run at tt drew 193 uA from AVDD in the case with DVDD absent, against 11 nA with EN low and DVDD up. The enable latches were held off by the monitor as intended. The ten code shifters had their clear tied to VSS, so with both pull-downs unpowered their latches came up from the supply ramp in the symmetric state, with both nodes mid-rail, and each output buffer conducted about 19 uA.

We now clear every shifter from the monitor's hold, not only the two enables. The same run then read 10 nA at 5 us. The clear costs nothing while DVDD is up, because hold is low then.

As built: [korladder](../../README.md).
