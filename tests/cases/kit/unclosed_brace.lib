library (demo_unclosed) {
    time_unit : "1ns";
    cell (demo_buf) {
        area : 1.0;
        pin (A) {
            direction : input;
        }
    /* the cell's closing brace is missing */
}
