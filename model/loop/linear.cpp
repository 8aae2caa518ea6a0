#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace lifsynth::model {

Matrix Matrix::identity(std::size_t size)
{
    Matrix m(size, size);
    for (std::size_t i = 0; i < size; ++i)
        m(i, i) = 1.0;
    return m;
}

Matrix Matrix::operator*(const Matrix& other) const
{
    Matrix result(rows_, other.columns_);
    const std::size_t width = other.columns_;
    for (std::size_t i = 0; i < rows_; ++i) {
        double* const out = result.data_.data() + i * width;
        for (std::size_t k = 0; k < columns_; ++k) {
            const double value = data_[i * columns_ + k];
            if (value == 0.0)
                continue;
            const double* const row = other.data_.data() + k * width;
            for (std::size_t j = 0; j < width; ++j)
                out[j] += value * row[j];
        }
    }
    return result;
}

Matrix Matrix::operator+(const Matrix& other) const
{
    Matrix result = *this;
    for (std::size_t i = 0; i < data_.size(); ++i)
        result.data_[i] += other.data_[i];
    return result;
}

Matrix Matrix::operator*(double scale) const
{
    Matrix result = *this;
    for (double& value : result.data_)
        value *= scale;
    return result;
}

std::vector<double> Matrix::operator*(const std::vector<double>& vector) const
{
    std::vector<double> result(rows_, 0.0);
    for (std::size_t i = 0; i < rows_; ++i) {
        double sum = 0.0;
        for (std::size_t j = 0; j < columns_; ++j)
            sum += (*this)(i, j) * vector[j];
        result[i] = sum;
    }
    return result;
}

double Matrix::norm_one() const
{
    double best = 0.0;
    for (std::size_t j = 0; j < columns_; ++j) {
        double sum = 0.0;
        for (std::size_t i = 0; i < rows_; ++i)
            sum += std::fabs((*this)(i, j));
        best = std::max(best, sum);
    }
    return best;
}

Matrix solve(Matrix a, Matrix b)
{
    const std::size_t n = a.rows();
    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::fabs(a(row, column)) > std::fabs(a(pivot, column)))
                pivot = row;
        if (a(pivot, column) == 0.0)
            throw std::runtime_error("singular matrix");
        if (pivot != column) {
            for (std::size_t j = 0; j < n; ++j)
                std::swap(a(pivot, j), a(column, j));
            for (std::size_t j = 0; j < b.columns(); ++j)
                std::swap(b(pivot, j), b(column, j));
        }
        for (std::size_t row = column + 1; row < n; ++row) {
            const double factor = a(row, column) / a(column, column);
            if (factor == 0.0)
                continue;
            for (std::size_t j = column; j < n; ++j)
                a(row, j) -= factor * a(column, j);
            for (std::size_t j = 0; j < b.columns(); ++j)
                b(row, j) -= factor * b(column, j);
        }
    }
    Matrix x(n, b.columns());
    for (std::size_t j = 0; j < b.columns(); ++j)
        for (std::size_t i = n; i-- > 0;) {
            double sum = b(i, j);
            for (std::size_t k = i + 1; k < n; ++k)
                sum -= a(i, k) * x(k, j);
            x(i, j) = sum / a(i, i);
        }
    return x;
}

namespace {

// c = a b for square matrices, in the order of Matrix::operator*
void multiply(const double* a, const double* b, double* c, std::size_t n)
{
    std::fill(c, c + n * n, 0.0);
    for (std::size_t i = 0; i < n; ++i) {
        double* const out = c + i * n;
        for (std::size_t k = 0; k < n; ++k) {
            const double value = a[i * n + k];
            if (value == 0.0)
                continue;
            const double* const row = b + k * n;
            for (std::size_t j = 0; j < n; ++j)
                out[j] += value * row[j];
        }
    }
}

// x = a^-1 b for square matrices, in the order of solve(); a and b are overwritten
void solve_square(double* a, double* b, double* x, std::size_t n)
{
    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::fabs(a[row * n + column]) > std::fabs(a[pivot * n + column]))
                pivot = row;
        if (a[pivot * n + column] == 0.0)
            throw std::runtime_error("singular matrix");
        if (pivot != column) {
            std::swap_ranges(a + pivot * n, a + pivot * n + n, a + column * n);
            std::swap_ranges(b + pivot * n, b + pivot * n + n, b + column * n);
        }
        const double* const top = a + column * n;
        const double* const top_b = b + column * n;
        for (std::size_t row = column + 1; row < n; ++row) {
            double* const line = a + row * n;
            const double factor = line[column] / top[column];
            if (factor == 0.0)
                continue;
            for (std::size_t j = column; j < n; ++j)
                line[j] -= factor * top[j];
            double* const line_b = b + row * n;
            for (std::size_t j = 0; j < n; ++j)
                line_b[j] -= factor * top_b[j];
        }
    }
    for (std::size_t j = 0; j < n; ++j)
        for (std::size_t i = n; i-- > 0;) {
            double sum = b[i * n + j];
            for (std::size_t k = i + 1; k < n; ++k)
                sum -= a[i * n + k] * x[k * n + j];
            x[i * n + j] = sum / a[i * n + i];
        }
}

}  // namespace

// The steps run on one flat workspace in the same order of operations as the
// whole-matrix arithmetic, so the result is the same to the last bit. The loop
// model spends most of its time here.
Matrix exponential(const Matrix& a)
{
    static const double pade[] = {64764752532480000.0, 32382376266240000.0, 7771770303897600.0,
                                  1187353796428800.0,  129060195264000.0,   10559470521600.0,
                                  670442572800.0,      33522128640.0,       1323241920.0,
                                  40840800.0,          960960.0,            16380.0,
                                  182.0,               1.0};
    const std::size_t n = a.rows();
    const std::size_t size = n * n;
    const double norm = a.norm_one();
    int squarings = 0;
    if (norm > 5.371920351148152)
        squarings = static_cast<int>(std::ceil(std::log2(norm / 5.371920351148152)));
    const double scale = std::ldexp(1.0, -squarings);

    std::vector<double> work(8 * size);
    double* const scaled = work.data();
    double* const a2 = scaled + size;
    double* const a4 = a2 + size;
    double* const a6 = a4 + size;
    double* const inner = a6 + size;
    double* const sum = inner + size;
    double* const u = sum + size;
    double* const v = u + size;
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = 0; j < n; ++j)
            scaled[i * n + j] = a(i, j) * scale;
    multiply(scaled, scaled, a2, n);
    multiply(a2, a2, a4, n);
    multiply(a4, a2, a6, n);

    // the identity's terms, zero off the diagonal
    auto identity = [n](std::size_t k, double weight) { return k % (n + 1) == 0 ? weight : 0.0; };

    for (std::size_t k = 0; k < size; ++k)
        inner[k] = a6[k] * pade[13] + a4[k] * pade[11] + a2[k] * pade[9];
    multiply(a6, inner, sum, n);
    for (std::size_t k = 0; k < size; ++k)
        sum[k] = sum[k] + a6[k] * pade[7] + a4[k] * pade[5] + a2[k] * pade[3] + identity(k, pade[1]);
    multiply(scaled, sum, u, n);

    for (std::size_t k = 0; k < size; ++k)
        inner[k] = a6[k] * pade[12] + a4[k] * pade[10] + a2[k] * pade[8];
    multiply(a6, inner, v, n);
    for (std::size_t k = 0; k < size; ++k)
        v[k] = v[k] + a6[k] * pade[6] + a4[k] * pade[4] + a2[k] * pade[2] + identity(k, pade[0]);

    // numerator in sum, denominator in inner, result in a2, squarings through a4
    for (std::size_t k = 0; k < size; ++k) {
        sum[k] = v[k] + u[k];
        inner[k] = v[k] + u[k] * -1.0;
    }
    solve_square(inner, sum, a2, n);
    double* result = a2;
    double* spare = a4;
    for (int i = 0; i < squarings; ++i) {
        multiply(result, result, spare, n);
        std::swap(result, spare);
    }

    Matrix full(n, n);
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = 0; j < n; ++j)
            full(i, j) = result[i * n + j];
    return full;
}

std::complex<double> transfer(const Matrix& a, const std::vector<double>& b, const std::vector<double>& c,
                              std::complex<double> s)
{
    using complex = std::complex<double>;
    const std::size_t n = a.rows();
    std::vector<complex> m(n * n);
    std::vector<complex> x(b.begin(), b.end());
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = 0; j < n; ++j)
            m[i * n + j] = (i == j ? s : complex(0.0)) - a(i, j);

    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::abs(m[row * n + column]) > std::abs(m[pivot * n + column]))
                pivot = row;
        if (std::abs(m[pivot * n + column]) == 0.0)
            throw std::runtime_error("singular matrix at s = " + std::to_string(s.imag()));
        if (pivot != column) {
            for (std::size_t j = 0; j < n; ++j)
                std::swap(m[pivot * n + j], m[column * n + j]);
            std::swap(x[pivot], x[column]);
        }
        for (std::size_t row = column + 1; row < n; ++row) {
            const complex factor = m[row * n + column] / m[column * n + column];
            for (std::size_t j = column; j < n; ++j)
                m[row * n + j] -= factor * m[column * n + j];
            x[row] -= factor * x[column];
        }
    }
    for (std::size_t i = n; i-- > 0;) {
        complex sum = x[i];
        for (std::size_t k = i + 1; k < n; ++k)
            sum -= m[i * n + k] * x[k];
        x[i] = sum / m[i * n + i];
    }
    complex result = 0.0;
    for (std::size_t i = 0; i < n; ++i)
        result += c[i] * x[i];
    return result;
}

}  // namespace lifsynth::model
