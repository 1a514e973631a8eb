* points: FLAG delay at rail overdrive od (V) at the tap set by the parameter tap, for the
* datasheet's transistor points beside the model's curves (sweeps/points.toml, make model-points)
.include $ROOT/benches/tap_select.inc
.include $ROOT/benches/step.inc
.include $ROOT/benches/probes_a.inc
.end
