/* continuation lines and comments
   in every place the kit's files put them */
library (demo_parse) {
    time_unit : "1ns" ; /* trailing comment */
    lu_table_template (t2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
    long_value : \
        42.5 ;
    cell (demo_inv) {
        pin (Y) {
            timing () {
                related_pin : "A" ;
                cell_rise (t2) {
                    index_1 ("0.01, 0.1, \
1.0");
                    index_2 ("0.001, 0.01");
                    label : "/* kept, strings hold no comments */";
                    values ("0.1, 0.2", \
                            "0.3, 0.4", \
                            /* a comment between rows */ \
                            "0.5, 0.6");
                }
            }
        }
    }
}
