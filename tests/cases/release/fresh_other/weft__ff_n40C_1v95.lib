library ("weft__ff_n40C_1v95") {
}
