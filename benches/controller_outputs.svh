// Controller output names

// Name a bit of the output vector, in the order of the cosimulation wrapper
function automatic string output_name(int index);
    case (index)
        0:       return "cal";
        1:       return "az";
        2:       return "cmp_en";
        3:       return "drv_en";
        4:       return "pass_en";
        10:      return "ready";
        default: return $sformatf("trim[%0d]", index - 5);
    endcase
endfunction
