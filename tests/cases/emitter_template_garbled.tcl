namespace eval template {
    variable emitter 1.6499
}
