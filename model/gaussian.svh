// =============================================================================
// gaussian.svh          seeded unit normal deviate
// =============================================================================

// Box-Muller on $random of the including module's own seed, so a run
// repeats exactly for one seed
function automatic real unit_normal();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
endfunction
