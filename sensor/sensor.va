`include "disciplines.vams"

`define STANDARD_GRAVITY 9.80665

module sensor(e1, e2, pm, acc, xin, xout);
    inout e1, e2, pm;
    input acc, xin;
    output xout;
    electrical e1, e2, pm, acc, xin, xout;

    // normalised position x = y/gap, positive towards e1, and velocity u = (dy/dt)/(gap*w0)
    electrical xn, un;

    parameter real mass = 0.57e-6 from (0:inf);
    parameter real damping = 10.31e-3 from (0:inf);
    parameter real stiffness = 150 from (0:inf);
    parameter real gap = 3.1e-6 from (0:inf);
    parameter real c0 = 4.83e-12 from (0:inf);
    parameter real cscale = 1 from (0:inf);
    parameter integer follow = 0 from [0:1];

    real w0, q, cs, x, c1, c2, v1, v2, load;

    analog begin
        w0 = sqrt(stiffness / mass);
        q = stiffness / (damping * w0);
        cs = c0 * cscale;

        x = V(xn);
        c1 = cs / (1 - x);
        c2 = cs / (1 + x);
        v1 = V(e1, pm);
        v2 = V(e2, pm);

        // electrode charge
        I(e1, pm) <+ ddt(c1 * v1);
        I(e2, pm) <+ ddt(c2 * v2);

        // gap forces and inertial load over stiffness*gap
        load = 0.5 * cs * (v1 * v1 / ((1 - x) * (1 - x)) - v2 * v2 / ((1 + x) * (1 + x)))
                / (stiffness * gap * gap)
              + mass * `STANDARD_GRAVITY * V(acc) / (stiffness * gap);

        if (follow == 1) begin
            // position-following mode, velocity unused
            I(xn) <+ V(xn) - V(xin);
            I(un) <+ V(un);
        end else begin
            I(xn) <+ ddt(V(xn)) / w0 - V(un);
            I(un) <+ ddt(V(un)) / w0 + V(un) / q + V(xn) - load;
        end

        V(xout) <+ V(xn);
    end
endmodule
