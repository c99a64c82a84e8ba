`devices.csv` is generated: it holds the rows of nfet_01v8 0.42/0.15 and 0.65/0.15, pfet_01v8 1/0.15 and pfet_01v8_hvt 1/0.15 at tt 1.80 V, ss 1.62 V and ff 1.95 V, in their order, from the `devices.csv` that `orvts run config/ci.toml` wrote at commit 106267d. Their last column, `reason`, is empty; `orvts devices config/ci.toml` writes the same rows with it. The hand calculations of `tests/predict_test.cpp` type their numbers from these rows.

    head -1 build/ci/devices.csv
    grep -E '^(tt,1\.80|ss,1\.62|ff,1\.95),[-0-9]+,(nfet_01v8,(0\.42|0\.65)|pfet_01v8,1|pfet_01v8_hvt,1),0\.15,' build/ci/devices.csv

`stages.spice` is hand-written. Its two made-up cells reach the failure paths of the stage model: in `demo_one_sided` the input A gates no pull-up device, and in `demo_contention` the internal net n1 floats or is driven both ways for some input states.
