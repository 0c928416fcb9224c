namespace eval template {
    variable emitter_ma 1.6498
}
