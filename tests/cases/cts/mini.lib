library (mini) {
    cell ("minibuf") {
        area : 1.0;
        pin ("A") { direction : input; }
        pin ("X") { direction : output; function : "A"; }
    }
    cell ("minidff") {
        area : 2.0;
        ff ("IQ", "IQN") { clocked_on : "CLK"; next_state : "D"; }
        pin ("CLK") { direction : input; clock : true; }
        pin ("D") { direction : input; }
        pin ("Q") { direction : output; function : "IQ"; }
    }
}
