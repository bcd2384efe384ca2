library ("weft__ss_100C_1v60") {
}
