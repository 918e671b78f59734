// ============================================================================
// plusargs_pkg.sv   Strict plusarg readers of the model benches
// ============================================================================

package plusargs_pkg;

    // a number given as +name=value, or the default when it is not given
    function automatic real real_arg(input string name, input real default_value);
        string text, rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        rest = "";
        if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
            $fatal(1, "+%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic int int_arg(input string name, input int default_value);
        real value;
        value = real_arg(name, default_value);
        if (value != $rtoi(value))
            $fatal(1, "+%s needs a whole number", name);
        return $rtoi(value);
    endfunction

    function automatic string string_arg(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
            $fatal(1, "+%s=... is needed", name);
        return text;
    endfunction

endpackage
