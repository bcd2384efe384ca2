library ("weft__tt_025C_1v80") {
}
