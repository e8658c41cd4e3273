* Code pins of the macro

* on-time code for the battery voltage, the same at every corner
* The half-bridge ends each drain at zero coil current, so the code is only the upper
* bound and is set to the longest, which outlasts the zero current at every corner.
.param code = {vdd < 1.5 ? 15 : (vdd < 1.7 ? 15 : 15)}

* a drain every four tank cycles
.param ncyc = 3

* bits
.param ton0bit = {floor(code/1) - 2*floor(code/2)}
.param ton1bit = {floor(code/2) - 2*floor(code/4)}
.param ton2bit = {floor(code/4) - 2*floor(code/8)}
.param ton3bit = {floor(code/8) - 2*floor(code/16)}
.param ncyc0bit = {floor(ncyc/1) - 2*floor(ncyc/2)}
.param ncyc1bit = {floor(ncyc/2) - 2*floor(ncyc/4)}
.param ncyc2bit = {floor(ncyc/4) - 2*floor(ncyc/8)}
.param ncyc3bit = {floor(ncyc/8) - 2*floor(ncyc/16)}

* each pin pulled to the battery or to ground through 10 kohm
rton0up vbat ton0 {ton0bit > 0.5 ? 10k : 1e12}
rton0down ton0 0 {ton0bit > 0.5 ? 1e12 : 10k}
rton1up vbat ton1 {ton1bit > 0.5 ? 10k : 1e12}
rton1down ton1 0 {ton1bit > 0.5 ? 1e12 : 10k}
rton2up vbat ton2 {ton2bit > 0.5 ? 10k : 1e12}
rton2down ton2 0 {ton2bit > 0.5 ? 1e12 : 10k}
rton3up vbat ton3 {ton3bit > 0.5 ? 10k : 1e12}
rton3down ton3 0 {ton3bit > 0.5 ? 1e12 : 10k}
rncyc0up vbat ncyc0 {ncyc0bit > 0.5 ? 10k : 1e12}
rncyc0down ncyc0 0 {ncyc0bit > 0.5 ? 1e12 : 10k}
rncyc1up vbat ncyc1 {ncyc1bit > 0.5 ? 10k : 1e12}
rncyc1down ncyc1 0 {ncyc1bit > 0.5 ? 1e12 : 10k}
rncyc2up vbat ncyc2 {ncyc2bit > 0.5 ? 10k : 1e12}
rncyc2down ncyc2 0 {ncyc2bit > 0.5 ? 1e12 : 10k}
rncyc3up vbat ncyc3 {ncyc3bit > 0.5 ? 10k : 1e12}
rncyc3down ncyc3 0 {ncyc3bit > 0.5 ? 1e12 : 10k}
