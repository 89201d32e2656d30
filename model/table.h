// Piecewise-linear table against a rising axis
#pragma once

#include <cstddef>
#include <vector>

class Table {
public:
    Table() = default;
    Table(const std::vector<double>& x, const std::vector<double>& y) : x_(x), y_(y) {}

    // Held at the end values outside the axis.
    double at(double v) const
    {
        if (v <= x_.front())
            return y_.front();
        if (v >= x_.back())
            return y_.back();
        size_t i = segment(v);
        double share = (v - x_[i]) / (x_[i + 1] - x_[i]);
        return y_[i] + share * (y_[i + 1] - y_[i]);
    }

    // Position on the axis, shared by every table that has the same axis.
    struct Point {
        size_t index;
        double share;
    };

    Point point(double v) const
    {
        if (v <= x_.front())
            return {0, 0};
        if (v >= x_.back())
            return {x_.size() - 2, 1};
        size_t i = segment(v);
        return {i, (v - x_[i]) / (x_[i + 1] - x_[i])};
    }

    double at(Point p) const { return y_[p.index] + p.share * (y_[p.index + 1] - y_[p.index]); }

private:
    // The last x at or below v, for v inside the axis. vctrl moves little from one query to the
    // next, so the walk starts from the last answer.
    size_t segment(double v) const
    {
        size_t i = hint_;
        while (i > 0 && x_[i] > v)
            --i;
        while (x_[i + 1] <= v)
            ++i;
        hint_ = i;
        return i;
    }

    mutable size_t hint_ = 0;
    std::vector<double> x_;
    std::vector<double> y_;
};
